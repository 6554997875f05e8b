phases testbench: non-overlap gaps, early edges, power-down gating

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include spice/phases.spice

.param supply=1.8
.temp 27

vdd vdd 0 {supply}

* clock from a 50 ohm source with 2 ns edges, rising at each multiple of 500 ns
vclk clksrc 0 pulse(0 {supply} 0 2n 2n 248n 500n)
rclk clksrc clk 50

* PD is low for four periods, then raised and lowered twelve times, its edges
* placed across the clock period and within 1 ns of each clock edge
vpd pd 0 pwl(0 0 2050n 0 2050.2n {supply} 3251n {supply} 3251.2n 0 4150n 0 4150.2n {supply}
+ 5000.8n {supply} 5001n 0 6249n 0 6249.2n {supply} 7300n {supply} 7300.2n 0
+ 8250.6n 0 8250.8n {supply} 9050n {supply} 9050.2n 0 10251n 0 10251.2n {supply}
+ 11499.6n {supply} 11499.8n 0 12251.4n 0 12251.6n {supply} 13250.6n {supply} 13250.8n 0
+ 14252.5n 0 14252.7n {supply} 15001.2n {supply} 15001.4n 0 16300n 0 16300.2n {supply}
+ 17251.4n {supply} 17251.6n 0 18450n 0 18450.2n {supply} 19150n {supply} 19150.2n 0
+ 20499.6n 0 20499.8n {supply} 21252.5n {supply} 21252.7n 0 22000.8n 0 22001n {supply}
+ 23249n {supply} 23249.2n 0 24001.2n 0 24001.4n {supply} 25450n {supply} 25450.2n 0)

xphases clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb ckc ckl vdd 0 phases

* switch gates on each phase, the comparator and the logic bridge
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp1e p1e 0 0.5p
cp1eb p1eb 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp2e p2e 0 0.5p
cp2eb p2eb 0 0.5p
cckc ckc 0 20f
cckl ckl 0 10f

.tran 1n 26u

.control
set num_threads=1
save vdd clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb ckc ckl i(vdd)
run

let half = v(vdd)[0] / 2
let edge_low = 0.2 * half
let edge_high = 1.8 * half

* edges around the clock fall at 1250 ns and the rise at 1500 ns
meas tran clk_fall when v(clk)=$&half fall=1 from=1200n
meas tran p1e_fall when v(p1e)=$&half fall=1 from=1200n
meas tran p1eb_rise when v(p1eb)=$&half rise=1 from=1200n
meas tran p1_fall when v(p1)=$&half fall=1 from=1200n
meas tran p1b_rise when v(p1b)=$&half rise=1 from=1200n
meas tran p2_rise when v(p2)=$&half rise=1 from=1200n
meas tran p2b_fall when v(p2b)=$&half fall=1 from=1200n
meas tran p2e_rise when v(p2e)=$&half rise=1 from=1200n
meas tran p2eb_fall when v(p2eb)=$&half fall=1 from=1200n
meas tran ckc_rise when v(ckc)=$&half rise=1 from=1200n
meas tran clk_rise when v(clk)=$&half rise=1 from=1450n
meas tran p2e_fall when v(p2e)=$&half fall=1 from=1450n
meas tran p2eb_rise when v(p2eb)=$&half rise=1 from=1450n
meas tran p2_fall when v(p2)=$&half fall=1 from=1450n
meas tran p2b_rise when v(p2b)=$&half rise=1 from=1450n
meas tran ckc_fall when v(ckc)=$&half fall=1 from=1450n
meas tran p1_rise when v(p1)=$&half rise=1 from=1450n
meas tran p1b_fall when v(p1b)=$&half fall=1 from=1450n
meas tran p1e_rise when v(p1e)=$&half rise=1 from=1450n
meas tran p1eb_fall when v(p1eb)=$&half fall=1 from=1450n
meas tran ckl_rise when v(ckl)=$&half rise=1 from=1450n
meas tran p1_edge trig v(p1) val=$&edge_low rise=1 from=1450n targ v(p1) val=$&edge_high rise=1 from=1450n

let gap_12 = min(min(p2_rise, p2b_fall), min(p2e_rise, p2eb_fall)) - max(max(p1_fall, p1b_rise), max(p1e_fall, p1eb_rise))
let gap_21 = min(min(p1_rise, p1b_fall), min(p1e_rise, p1eb_fall)) - max(max(p2_fall, p2b_rise), max(p2e_fall, p2eb_rise))
let early_1 = min(p1_fall, p1b_rise) - max(p1e_fall, p1eb_rise)
let early_2 = min(p2_fall, p2b_rise) - max(p2e_fall, p2eb_rise)
let skew = max(max(abs(p1_fall - p1b_rise), abs(p2_rise - p2b_fall)), max(abs(p2_fall - p2b_rise), abs(p1_rise - p1b_fall)))
let hold_delay = p2e_fall - clk_rise
let ckl_delay = ckl_rise - clk_rise
let p1_rise_delay = p1_rise - clk_rise
let p2_rise_delay = p2_rise - clk_fall

* shortest high and low pulse of each output over the power-down test
let shortest = 1
foreach name p1 p1e p2 p2e ckc ckl
  let rises = vector(100)
  let falls = vector(100)
  let count_rise = 0
  let count_fall = 0
  let k = 1
  let more = 1
  dowhile more > 0
    let edge = -1
    meas tran edge when v($name)=$&half rise=$&k from=1700n
    if edge > 0
      let rises[count_rise] = edge
      let count_rise = count_rise + 1
      let k = k + 1
    else
      let more = 0
    end
  end
  let k = 1
  let more = 1
  dowhile more > 0
    let edge = -1
    meas tran edge when v($name)=$&half fall=$&k from=1700n
    if edge > 0
      let falls[count_fall] = edge
      let count_fall = count_fall + 1
      let k = k + 1
    else
      let more = 0
    end
  end
  let i = 0
  dowhile i < count_rise
    let j = 0
    dowhile j < count_fall
      let width = falls[j] - rises[i]
      if width > 0
        let shortest = min(shortest, width)
        let j = count_fall
      end
      let j = j + 1
    end
    let i = i + 1
  end
  let i = 0
  dowhile i < count_fall
    let j = 0
    dowhile j < count_rise
      let width = rises[j] - falls[i]
      if width > 0
        let shortest = min(shortest, width)
        let j = count_rise
      end
      let j = j + 1
    end
    let i = i + 1
  end
  echo "$name edges: $&count_rise rising, $&count_fall falling"
end

* parked state in the middle of each power-down interval
let parked_errors = 0
foreach when 2900n 4900n 6900n 8900n 10900n 12900n 14900n 16900n 18900n 20900n 22900n 24900n
  meas tran level_p1 find v(p1) at=$when
  meas tran level_p1e find v(p1e) at=$when
  meas tran level_p2 find v(p2) at=$when
  meas tran level_p2e find v(p2e) at=$when
  meas tran level_ckc find v(ckc) at=$when
  meas tran level_ckl find v(ckl) at=$when
  if level_p1 < half | level_p1e < half | level_p2 > half | level_p2e > half | level_ckc > half | level_ckl < half
    let parked_errors = parked_errors + 1
  end
end

meas tran supply_run avg i(vdd) from=500n to=1500n
meas tran supply_parked avg i(vdd) from=24500n to=25400n

let gap_12_ns = gap_12 * 1e9
let gap_21_ns = gap_21 * 1e9
let early_1_ns = early_1 * 1e9
let early_2_ns = early_2 * 1e9
let skew_ns = skew * 1e9
let hold_delay_ns = hold_delay * 1e9
let ckl_delay_ns = ckl_delay * 1e9
let p1_rise_delay_ns = p1_rise_delay * 1e9
let p2_rise_delay_ns = p2_rise_delay * 1e9
let p1_edge_ns = p1_edge * 1e9
let shortest_pulse_ns = shortest * 1e9
let supply_run_ua = -supply_run * 1e6
let supply_parked_na = -supply_parked * 1e9
echo
echo "gap_12_ns = $&gap_12_ns"
echo "gap_21_ns = $&gap_21_ns"
echo "early_1_ns = $&early_1_ns"
echo "early_2_ns = $&early_2_ns"
echo "complement_skew_ns = $&skew_ns"
echo "hold_open_delay_ns = $&hold_delay_ns"
echo "ckl_delay_ns = $&ckl_delay_ns"
echo "p1_rise_delay_ns = $&p1_rise_delay_ns"
echo "p2_rise_delay_ns = $&p2_rise_delay_ns"
echo "p1_edge_10_90_ns = $&p1_edge_ns"
echo "shortest_pulse_ns = $&shortest_pulse_ns"
echo "parked_errors = $&parked_errors"
echo "supply_run_ua = $&supply_run_ua"
echo "supply_parked_na = $&supply_parked_na"
.endc

.end
