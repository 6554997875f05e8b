Lomrin 17-point sweep of the sensor at a fixed code
.include spice/lomrin_analog.spice
.include benches/fixture.spice
.param sensor=2p baseline=0

* supplies and bench sources
vdd vdd 0 {vdd}
xsources vcm clk 0 bench_sources
vref vref 0 {vdd}
xiref irefsource vref 0 iref_source
viref irefsource iref 0
vpd pd 0 0
xcode d5 d4 d3 d2 d1 d0 hs trk 0 fixed_code

* 20 cycles at rest for the servo, then one conversion at each step from -FS to +FS
vstep step 0 pwl(0 8 10.1u 8 10.101u 0 10.600u 0 10.601u 1 11.100u 1 11.101u 2 11.600u 2 11.601u 3 12.100u 3 12.101u 4 12.600u 4 12.601u 5 13.100u 5 13.101u 6 13.600u 6 13.601u 7 14.100u 7 14.101u 8 14.600u 8 14.601u 9 15.100u 9 15.101u 10 15.600u 10 15.601u 11 16.100u 11 16.101u 12 16.600u 12 16.601u 13 17.100u 13 17.101u 14 17.600u 14 17.601u 15 18.100u 15 18.101u 16)
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load
* kit MIM of the 1.2 pF feedback geometry
xgain 0 mim_probe w=24.34 l=24.34

* At the default reltol of 1e-3 single held samples jumped by up to 0.5 mV,
* more than the INL limit. reltol=1e-4 and trtol=1 agreed within 30 uV.
.option reltol=1e-4 klu
.tran 1n 18.75u 0 5n
.control
set num_threads=1
run
linearize
let vod = v(outp) - v(outn)
wrdata linearity.dat vod v(clk) v(step) i(v.xgain.vsense)
.endc
.end
