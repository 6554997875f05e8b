Lomrin settling of the held output between -FS and +FS conversions
.include spice/lomrin_analog.spice
.include benches/fixture.spice
.param sensor=2.4p baseline=0

* supplies and bench sources
vdd vdd 0 {vdd}
xsources vcm clk 0 bench_sources
vref vref 0 {vdd}
xiref irefsource vref 0 iref_source
viref irefsource iref 0
vpd pd 0 0
xcode d5 d4 d3 d2 d1 d0 hs trk 0 fixed_code

* 12 cycles at rest, then +FS, -FS, +FS, -FS
vstep step 0 pwl(0 8 6.1u 8 6.101u 16 6.6u 16 6.601u 0 7.1u 0 7.101u 16 7.6u 16 7.601u 0)
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

* both rest values at their extremes, because the summing-node load sets the loop bandwidth
.option klu
.tran 0.5n 8.05u 0 1n
.control
set num_threads=1
alterparam sensor=2.4p
reset
run
let vod = v(outp) - v(outn)
wrdata settle_high.dat vod v(clk) v(step)
alterparam sensor=1.6p
reset
run
let vod = v(outp) - v(outn)
wrdata settle_low.dat vod v(clk) v(step)
.endc
.end
