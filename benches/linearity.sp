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

* 12 cycles at -FS for the servo, then one conversion at each step up to +FS.
* The sweep starts at -FS rather than jumping there from rest, because the
* conversion after a full-scale jump carries the amplifier's output common-mode
* shift for one cycle, which is no part of the static transfer.
vstep step 0 pwl(0 0 6.100u 0 6.101u 1 6.600u 1 6.601u 2 7.100u 2 7.101u 3 7.600u 3 7.601u 4 8.100u 4 8.101u 5 8.600u 5 8.601u 6 9.100u 6 9.101u 7 9.600u 7 9.601u 8 10.100u 8 10.101u 9 10.600u 9 10.601u 10 11.100u 10 11.101u 11 11.600u 11 11.601u 12 12.100u 12 12.101u 13 12.600u 13 12.601u 14 13.100u 14 13.101u 15 13.600u 15 13.601u 16)
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load
* kit MIM of the 1.2 pF feedback geometry
xgain 0 mim_probe w=24.34 l=24.34

* At the default reltol of 1e-3 single held samples jumped by up to 0.5 mV,
* more than the INL limit. reltol=1e-4 and trtol=1 agreed within 30 uV at tt,
* but at ss_cold, where the amplifier rests anywhere in its dead zone,
* reltol=2e-4 still moved the INL by 0.05 % of full scale against 1e-4.
.option reltol=1e-4 klu
.tran 1n 14.75u 0 5n
.control
set num_threads=1
run
linearize
let vod = v(outp) - v(outn)
wrdata linearity.dat vod v(clk) v(step) i(v.xgain.vsense)
.endc
.end
