Lomrin charges of the excitation, the calibration array and the feedback capacitors into held summing nodes
.include benches/fixture.spice
.param trim_low=0.8 trim_high=1.0 swing=0.3

* supplies
vdd vdd 0 {vdd}
vvcm vcmsource 0 {vcm}
rvcm vcmsource vcm 100
vpd pd 0 0

* phases, 0.5 ns edges, 2.5 ns gaps: phase 1 from 3 to 251 ns of each 500 ns
* cycle, its early copy 2 ns shorter, phase 2 from 254 to 498 ns
vp1 p1 0 pulse(0 {vdd} 2.75n 0.5n 0.5n 247.5n 500n)
vp1b p1b 0 pulse({vdd} 0 2.75n 0.5n 0.5n 247.5n 500n)
vp1e p1e 0 pulse(0 {vdd} 2.75n 0.5n 0.5n 245.5n 500n)
vp1eb p1eb 0 pulse({vdd} 0 2.75n 0.5n 0.5n 245.5n 500n)
vp2 p2 0 pulse(0 {vdd} 253.75n 0.5n 0.5n 243.5n 500n)
vp2b p2b 0 pulse({vdd} 0 253.75n 0.5n 0.5n 243.5n 500n)

* summing nodes of each block held at VCM
vexcp excp 0 {vcm}
vexcn excn 0 {vcm}
vdacp dacp 0 {vcm}
vdacn dacn 0 {vcm}
vazp azp 0 {vcm}
vazn azn 0 {vcm}

* charge counters, 1 V per pC pushed into each held node
* The simulator integrates the source current into 1 pF with its own method,
* so the count stays exact across breakpoints, where a trapezoidal sum of the
* written currents was off by up to 0.5 %.
.subckt charge_counter COUNT
ccount COUNT 0 1p
rcount COUNT 0 1T
.ends
xqexcp qexcp charge_counter
fqexcp 0 qexcp vexcp 1
xqexcn qexcn charge_counter
fqexcn 0 qexcn vexcn 1
xqdacp qdacp charge_counter
fqdacp 0 qdacp vdacp 1
xqdacn qdacn charge_counter
fqdacn 0 qdacn vdacn 1
xqazp qazp charge_counter
fqazp 0 qazp vazp 1
xqazn qazn charge_counter
fqazn 0 qazn vazn 1

* excitation into the sensor at rest, trim low in cycles 0 to 4 and high from cycle 5
vstep step 0 8
xsensor exc excp excn step 0 mems_sensor rest=2p baseline=0
vtrim vtrim 0 pwl(0 {trim_low} 2.6u {trim_low} 2.6005u {trim_high})
xexc exc excp excn vtrim vcm p1 p1b p2 p2b pd vdd 0 excitation

* array, one code a cycle, changed 100 ns into phase 1:
* 100000 100000 000000 100001 100010 100100 101000 110000, then 100000 with H
vd5 d5 0 pwl(0 {vdd} 1.1u {vdd} 1.1005u 0 1.6u 0 1.6005u {vdd})
vd4 d4 0 pwl(0 0 3.6u 0 3.6005u {vdd} 4.1u {vdd} 4.1005u 0)
vd3 d3 0 pwl(0 0 3.1u 0 3.1005u {vdd} 3.6u {vdd} 3.6005u 0)
vd2 d2 0 pwl(0 0 2.6u 0 2.6005u {vdd} 3.1u {vdd} 3.1005u 0)
vd1 d1 0 pwl(0 0 2.1u 0 2.1005u {vdd} 2.6u {vdd} 2.6005u 0)
vd0 d0 0 pwl(0 0 1.6u 0 1.6005u {vdd} 2.1u {vdd} 2.1005u 0)
vhs hs 0 pwl(0 0 4.1u 0 4.1005u {vdd})
xdac d5 d4 d3 d2 d1 d0 hs dacp dacn vcm p1 p1b p2 p2b pd vdd 0 caldac

* feedback capacitors: the outputs step by the swing in phase 2 of cycle 1,
* each amplifier input held at VCM
vop op 0 pwl(0 {vcm} 0.79u {vcm} 0.8u {vcm+swing} 0.99u {vcm+swing} 1u {vcm})
von on 0 pwl(0 {vcm} 0.79u {vcm} 0.8u {vcm-swing} 0.99u {vcm-swing} 1u {vcm})
vap ap 0 {vcm}
van an 0 {vcm}
xaz azp azn ap an op on vcm p1 p1b p1e p1eb p2 p2b vdd 0 autozero

.option reltol=1e-4 klu
.save v(qexcp) v(qexcn) v(qdacp) v(qdacn) v(qazp) v(qazn) v(xsensor.plate)
.tran 0.5n 4.5u 0 2n
.control
set num_threads=1
run
wrdata capacitors.dat v(qexcp) v(qexcn) v(qdacp) v(qdacn) v(qazp) v(qazn) v(xsensor.plate)
.endc
.end
