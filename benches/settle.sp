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

* 8 cycles at rest, then +FS, -FS, +FS, -FS
* 12 cycles moved the ss_cold figure by 0.2 ns against 8
vstep step 0 pwl(0 8 4.1u 8 4.101u 16 4.6u 16 4.601u 0 5.1u 0 5.101u 16 5.6u 16 5.601u 0)
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

* both rest values at their extremes, because the summing-node load sets the loop bandwidth
.option klu
.tran 0.5n 6.05u 0 1n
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
