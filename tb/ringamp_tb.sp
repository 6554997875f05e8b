ring amplifier closed-loop testbench: bias, ringamp and autozero with a bench sensor
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include spice/bias.spice
.include spice/ringamp.spice
.include spice/autozero.spice

.param vsup=1.8
.temp 27
.param period=500n
.param dcs=0.4p
.param cfk={sw_cap_mim_ca*(24.34+sw_cap_mim_dw*1e6)*(24.34+sw_cap_mim_dw*1e6)}
.csparam cfk={cfk}
.csparam dcs={dcs}

* supplies
vdd vdd 0 {vsup}
vddb vddb 0 {vsup}
vcms vcms 0 0.9
rcm vcms vcm 100
vpd pd 0 0

* reference current from a pmos source with compliance to VDD
iref0 irefg 0 10u
xmr0 irefg irefg vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1 iref irefg vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phases, 0.2 ns edges
vp1 p1 0 pulse(0 {vsup} 2.9n 0.2n 0.2n 248.8n {period})
vp1b p1b 0 pulse({vsup} 0 2.9n 0.2n 0.2n 248.8n {period})
vp1e p1e 0 pulse(0 {vsup} 2.9n 0.2n 0.2n 246.8n {period})
vp1eb p1eb 0 pulse({vsup} 0 2.9n 0.2n 0.2n 246.8n {period})
vp2 p2 0 pulse(0 {vsup} 254.9n 0.2n 0.2n 244.8n {period})
vp2b p2b 0 pulse({vsup} 0 254.9n 0.2n 0.2n 244.8n {period})

* plate and cref drive, 15 ns ramps at the start of phase 2
* the cref step is the level that the servo trims to, so the plate and cref charges balance
vexc exc 0 pulse(0 0.9 255n 15n 15n 233n {period})
vref cref 0 pulse({trim} 0 255n 15n 15n 233n {period})

* sensor: sides of rest - 0.4 pF and rest + 0.4 pF, swapped every conversion during phase 1, so the held
* output alternates between -FS and +FS
.param rest_pf=1.6
.param rest={rest_pf*1p}
.param trim={0.9*rest/2p}
vsel sel 0 pulse(0 1 100n 1n 1n 499n 1000n)
vselb selb 0 pulse(1 0 100n 1n 1n 499n 1000n)
cs0p exc lp {rest-0.4p}
cs0n exc ln {rest-0.4p}
csxp exc xp 0.8p
csxn exc xn 0.8p
sxp xp lp sel 0 swbench
sxn xn ln selb 0 swbench
.model swbench sw vt=0.5 vh=0.1 ron=10 roff=1e12
rlp lp sp 1k
rln ln sn 1k
crp cref sp 2p
crn cref sn 2p
carp sp 0 0.6p
carn sn 0 0.6p

* common-mode charge on the summing nodes in phase 2
* off by default. cmk=-0.2 with ckick=1p stands in for the excitation and cref mismatch of the whole circuit, and vocm_v then shows how far that charge moves the output common mode.
.param cmk=0 ckick=1a
vkick kick 0 pulse(0 {cmk} 255n 15n 15n 233n {period})
ckickp kick sp {ckick}
ckickn kick sn {ckick}

* device under test
xbias iref pd ira isrv vdd 0 bias
visrv vddb isrv 0
xamp ap an op on vcm ira p1 p1b p2 p2b pd vdd 0 ringamp
xaz sp sn ap an op on vcm p1 p1b p1e p1eb p2 p2b vdd 0 autozero
clop op 0 1.05p
clon on 0 1.05p

.control
set num_threads=1

* conversions in 1250-1500 ns (p side large, -FS) and 1750-2000 ns (+FS); phase 1 ends at 1750 ns
* after the -FS conversion and at 2250 ns after the +FS one
foreach rest 1.6 2.4
  alterparam rest_pf = $rest
  reset
  save v(op) v(on) v(sp) v(sn) v(ap) v(an) i(vdd)
  save @m.xamp.xs3np.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xamp.xs3nn.msky130_fd_pr__nfet_g5v0d10v5[id]
  tran 0.1n 2260n 0 0.2n

  let vod = v(op) - v(on)
  let voc = (v(op) + v(on))/2
  let vid = v(ap) - v(an)
  let vsc = (v(sp) + v(sn))/2
  let idd = -i(vdd)
  * magnitudes, because an extracted netlist may name the drain and source the other way round
  let ilast = (abs(@m.xamp.xs3np.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xamp.xs3nn.msky130_fd_pr__nfet_g5v0d10v5[id]))/2

  meas tran vneg find vod at=1498n
  meas tran vpos find vod at=1998n
  let errneg = abs(vod - vneg)
  let errpos = abs(vod - vpos)
  meas tran tneg when errneg=0.6m cross=last from=1250n to=1498n
  meas tran tpos when errpos=0.6m cross=last from=1750n to=1998n

  meas tran rp1d pp vod from=1709.5n to=1749.5n
  meas tran rp1c pp voc from=1709.5n to=1749.5n
  meas tran rp2d pp vod from=1959.5n to=1999.5n
  meas tran rp2c pp voc from=1959.5n to=1999.5n

  meas tran vidneg find vid at=1498n
  meas tran vidpos find vid at=1998n
  meas tran vazneg find vid at=1748n
  meas tran vazpos find vid at=2248n
  meas tran ilast1 find ilast at=1748n
  meas tran ilast2 find ilast at=1998n

  meas tran vocm find voc at=1998n
  meas tran vicm find v(ap) at=1748n
  meas tran vsc1 find vsc at=1748n
  meas tran vsc2 find vsc at=1998n
  meas tran iavg avg idd from=1000n to=2000n

  let settle_ns = 1e9*max(tneg - 1250n, tpos - 1750n)
  let ripple_p1_dm_mv = 1e3*rp1d
  let ripple_p1_cm_mv = 1e3*rp1c
  let ripple_p2_dm_mv = 1e3*rp2d
  let ripple_p2_cm_mv = 1e3*rp2c
  let ripple_mv = max(max(ripple_p1_dm_mv, ripple_p1_cm_mv), max(ripple_p2_dm_mv, ripple_p2_cm_mv))
  let vod_ideal_v = 2*dcs*0.9/cfk
  let gain_error_pct = 100*((vpos - vneg)/2/vod_ideal_v - 1)
  * the sensor sees 0.9 V less the summing-node common-mode shift, which the servo removes in the whole circuit
  let gain_error_fixed_cm_pct = 100*((vpos - vneg)/2/vod_ideal_v/(1 - (vsc2 - vsc1)/0.9) - 1)
  let effective_gain = abs((vpos - vneg)/(vidpos - vidneg))
  let az_after_pos_uv = 1e6*vazpos
  let az_after_neg_uv = 1e6*vazneg
  let az_memory_uv = abs(az_after_pos_uv - az_after_neg_uv)
  let ilast_p1_na = 1e9*ilast1
  let ilast_p2_na = 1e9*ilast2
  let offset_mv = 1e3*(vpos + vneg)/2
  let vocm_v = vocm
  let vicm_v = vicm
  let sum_cm_shift_mv = 1e3*(vsc2 - vsc1)
  let idd_ua = 1e6*iavg

  echo "rest $rest pF"
  print settle_ns ripple_mv ripple_p1_dm_mv ripple_p1_cm_mv ripple_p2_dm_mv ripple_p2_cm_mv gain_error_pct gain_error_fixed_cm_pct effective_gain az_after_pos_uv az_after_neg_uv az_memory_uv ilast_p1_na ilast_p2_na offset_mv vocm_v vicm_v sum_cm_shift_mv idd_ua
end
.endc
.end
