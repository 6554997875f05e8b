Ring amplifier settling in its amplification-phase network, without the common-mode servo
.include spice/phases.spice
.include spice/bias.spice
.include spice/autozero.spice
.include spice/excitation.spice
.include spice/hold.spice
.include benches/fixture.spice
.param sensor=2.4p
* trim level that the servo would settle to, so that the plate and cref charges balance
.param trim={0.9*sensor/2p}

* supplies and bench sources
vdd vdd 0 {vdd}
xsources vcm clk 0 bench_sources
vref vref 0 {vdd}
xiref irefsource vref 0 iref_source
viref irefsource iref 0
vpd pd 0 0
vtrk trk 0 {vdd}
vtrim trimsource 0 {trim}
rtrim trimsource vtrim 1k

* six cycles at rest, then +FS, -FS, +FS, -FS
vstep step 0 pwl(0 8 3.1u 8 3.101u 16 3.6u 16 3.601u 0 4.1u 0 4.101u 16 4.6u 16 4.601u 0)
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline=0

* clocking, bias and the drive of the plate and cref
xphases clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb ckc ckl vdd 0 phases
xbias iref pd ira isrv vdd 0 bias
xexc exc inp inn vtrim vcm p1 p1b p2 p2b pd vdd 0 excitation

* amplifier in its feedback network
xamp ap an aop aon vcm ira p1 p1b p2 p2b pd vdd 0 ringamp
xaz inp inn ap an aop aon vcm p1 p1b p1e p1eb p2 p2b vdd 0 autozero

* calibration array and summing-node wiring, about 0.5 pF a side
xarrayp inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xarrayn inn 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* hold and ADC
xhold aon aop outp outn p2e trk pd vdd 0 hold
xload outp outn 0 adc_load

.tran 0.5n 5.05u 0 1n
.control
set num_threads=1
alterparam sensor=2.4p
reset
run
let vod = v(outp) - v(outn)
wrdata ringamp_settle_high.dat vod v(clk) v(step)
alterparam sensor=1.6p
reset
run
let vod = v(outp) - v(outn)
wrdata ringamp_settle_low.dat vod v(clk) v(step)
.endc
.end
