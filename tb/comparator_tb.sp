comparator testbench: offset over mismatch, decision time, kickback, supply current

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.include spice/comparator.spice
.option seed=17

.param supply=1.8 vcm=0.9

vdd vdd 0 {supply}

* offset
* Each instance draws its own mismatch and gets its own input, which a binary
* search in the control section moves, one short strobe a step.
vckf ckf 0 pulse(0 {supply} 5n 0.2n 0.2n 1 2)
vip0 inp0 0 {vcm}
vin0 inn0 0 {vcm}
x0 inp0 inn0 ckf q0 qb0 vdd 0 comparator
vip1 inp1 0 {vcm}
vin1 inn1 0 {vcm}
x1 inp1 inn1 ckf q1 qb1 vdd 0 comparator
vip2 inp2 0 {vcm}
vin2 inn2 0 {vcm}
x2 inp2 inn2 ckf q2 qb2 vdd 0 comparator
vip3 inp3 0 {vcm}
vin3 inn3 0 {vcm}
x3 inp3 inn3 ckf q3 qb3 vdd 0 comparator
vip4 inp4 0 {vcm}
vin4 inn4 0 {vcm}
x4 inp4 inn4 ckf q4 qb4 vdd 0 comparator
vip5 inp5 0 {vcm}
vin5 inn5 0 {vcm}
x5 inp5 inn5 ckf q5 qb5 vdd 0 comparator
vip6 inp6 0 {vcm}
vin6 inn6 0 {vcm}
x6 inp6 inn6 ckf q6 qb6 vdd 0 comparator
vip7 inp7 0 {vcm}
vin7 inn7 0 {vcm}
x7 inp7 inn7 ckf q7 qb7 vdd 0 comparator
vip8 inp8 0 {vcm}
vin8 inn8 0 {vcm}
x8 inp8 inn8 ckf q8 qb8 vdd 0 comparator
vip9 inp9 0 {vcm}
vin9 inn9 0 {vcm}
x9 inp9 inn9 ckf q9 qb9 vdd 0 comparator
vip10 inp10 0 {vcm}
vin10 inn10 0 {vcm}
x10 inp10 inn10 ckf q10 qb10 vdd 0 comparator
vip11 inp11 0 {vcm}
vin11 inn11 0 {vcm}
x11 inp11 inn11 ckf q11 qb11 vdd 0 comparator
vip12 inp12 0 {vcm}
vin12 inn12 0 {vcm}
x12 inp12 inn12 ckf q12 qb12 vdd 0 comparator
vip13 inp13 0 {vcm}
vin13 inn13 0 {vcm}
x13 inp13 inn13 ckf q13 qb13 vdd 0 comparator
vip14 inp14 0 {vcm}
vin14 inn14 0 {vcm}
x14 inp14 inn14 ckf q14 qb14 vdd 0 comparator
vip15 inp15 0 {vcm}
vin15 inn15 0 {vcm}
x15 inp15 inn15 ckf q15 qb15 vdd 0 comparator
vip16 inp16 0 {vcm}
vin16 inn16 0 {vcm}
x16 inp16 inn16 ckf q16 qb16 vdd 0 comparator
vip17 inp17 0 {vcm}
vin17 inn17 0 {vcm}
x17 inp17 inn17 ckf q17 qb17 vdd 0 comparator
vip18 inp18 0 {vcm}
vin18 inn18 0 {vcm}
x18 inp18 inn18 ckf q18 qb18 vdd 0 comparator
vip19 inp19 0 {vcm}
vin19 inn19 0 {vcm}
x19 inp19 inn19 ckf q19 qb19 vdd 0 comparator

* held samples at the chip timing
* CK rises at 255 ns in each 500 ns period. In the first period the sample is
* held from 200 ns through the strobe, as in a compare cycle. In the second the
* hold tracks through the strobe and opens 2 ns before CK falls, and the held
* value is read until 1199 ns, as the ADC reads it. The last two periods
* strobe on +10 mV and -10 mV.
vddt vddt 0 {supply}
vck ck 0 pulse(0 {supply} 255n 0.5n 0.5n 244.5n 500n)
vtrack track 0 pwl(0 0 10n 0 10.2n 1 200n 1 200.2n 0 510n 0 510.2n 1 998n 1 998.2n 0
+ 1205n 0 1205.2n 1 1498n 1 1498.2n 0 1705n 0 1705.2n 1 1998n 1 1998.2n 0)
vsp sp 0 pwl(0 {vcm+0.15} 505n {vcm+0.15} 505.1n {vcm-0.15} 1200n {vcm-0.15} 1200.1n {vcm+0.005}
+ 1700n {vcm+0.005} 1700.1n {vcm-0.005})
vsn sn 0 pwl(0 {vcm-0.15} 505n {vcm-0.15} 505.1n {vcm+0.15} 1200n {vcm+0.15} 1200.1n {vcm-0.005}
+ 1700n {vcm-0.005} 1700.1n {vcm+0.005})
strackp sp inp track 0 switch
strackn sn inn track 0 switch
.model switch sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
cholp inp 0 1p
choln inn 0 1p
xt inp inn ck q qb vddt 0 comparator
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 inp inn ck q i(vddt)
let supply_value = 1.8
let vcm_value = 0.9
let half_supply = supply_value / 2

* offset, by a binary search on the differential input of every instance
let samples = 20
let trial = vector(samples) * 0
let step = 3.2m
let iteration = 0
dowhile iteration < 8
  let k = 0
  dowhile k < samples
    let side_p = vcm_value + trial[k] / 2
    let side_n = vcm_value - trial[k] / 2
    alter vip$&k dc = $&side_p
    alter vin$&k dc = $&side_n
    let k = k + 1
  end
  tran 0.1n 12n
  let k = 0
  dowhile k < samples
    meas tran decision find v(q$&k) at=11.5n
    if decision > supply_value / 2
      let trial[k] = trial[k] - step
    else
      let trial[k] = trial[k] + step
    end
    let k = k + 1
  end
  let step = step / 2
  let iteration = iteration + 1
end
let offsets = trial
let failures = 0
let k = 0
dowhile k < samples
  if abs(offsets[k]) > 6.3m
    let failures = failures + 1
  end
  let k = k + 1
end
let k = 0
dowhile k < samples
  let sample_offset_mv = offsets[k] * 1e3
  echo "sample $&k offset_mv $&sample_offset_mv"
  let k = k + 1
end
let offset_mean = mean(offsets)
let offset_sigma = sqrt(mean((offsets - offset_mean)^2) * samples / (samples - 1))
let offset_max = vecmax(abs(offsets))
let offset_sigma_mv = offset_sigma * 1e3
let offset_mean_mv = offset_mean * 1e3
let offset_max_mv = offset_max * 1e3
echo "offset_out_of_range = $&failures"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_max_mv = $&offset_max_mv"

* decision and kickback run
tran 2n 2u

* decision time, ck midpoint to q midpoint
let decision_300mv = -1
let decision_10mv_rise = -1
let decision_10mv_fall = -1
meas tran decision_300mv trig v(ck) val=$&half_supply rise=2 targ v(q) val=$&half_supply fall=1
meas tran decision_10mv_rise trig v(ck) val=$&half_supply rise=3 targ v(q) val=$&half_supply rise=last
meas tran decision_10mv_fall trig v(ck) val=$&half_supply rise=4 targ v(q) val=$&half_supply fall=last

* kickback on a held 1 pF sample at +300 mV
meas tran p_before find v(inp) at=254n
meas tran n_before find v(inn) at=254n
meas tran p_strobe min v(inp) from=255n to=265n
meas tran n_strobe min v(inn) from=255n to=265n
meas tran p_after find v(inp) at=400n
meas tran n_after find v(inn) at=400n
let kick_compare_diff = (p_after - n_after) - (p_before - n_before)
let kick_compare_cm = (p_after + n_after - p_before - n_before) / 2
let kick_strobe_peak = min(p_strobe - p_before, n_strobe - n_before)
meas tran p_held find v(inp) at=997n
meas tran n_held find v(inn) at=997n
meas tran p_read find v(inp) at=1199n
meas tran n_read find v(inn) at=1199n
let kick_held_diff = (p_read - n_read) - (p_held - n_held)
let kick_held_cm = (p_read + n_read - p_held - n_held) / 2

meas tran supply_avg avg i(vddt) from=500n to=1000n
meas tran supply_reset avg i(vddt) from=600n to=750n

let decision_300mv_ns = decision_300mv * 1e9
let decision_10mv_ns = max(decision_10mv_rise, decision_10mv_fall) * 1e9
let kick_compare_diff_mv = kick_compare_diff * 1e3
let kick_compare_cm_mv = kick_compare_cm * 1e3
let kick_strobe_peak_mv = kick_strobe_peak * 1e3
let kick_held_diff_mv = kick_held_diff * 1e3
let kick_held_cm_mv = kick_held_cm * 1e3
let supply_avg_ua = -supply_avg * 1e6
let supply_reset_na = -supply_reset * 1e9
echo "decision_300mv_ns = $&decision_300mv_ns"
echo "decision_10mv_ns = $&decision_10mv_ns"
echo "kick_compare_diff_mv = $&kick_compare_diff_mv"
echo "kick_compare_cm_mv = $&kick_compare_cm_mv"
echo "kick_strobe_peak_mv = $&kick_strobe_peak_mv"
echo "kick_held_diff_mv = $&kick_held_diff_mv"
echo "kick_held_cm_mv = $&kick_held_cm_mv"
echo "supply_avg_ua = $&supply_avg_ua"
echo "supply_reset_na = $&supply_reset_na"
.endc

.end
