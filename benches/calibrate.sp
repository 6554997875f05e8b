Lomrin calibration at rest, then conversions at +FS and -FS
.include spice/lomrin_analog.spice
.include spice/lomrin.spice
.include benches/fixture.spice
.param sensor=2p baseline=0

* supplies and bench sources
vdd vdd 0 {vdd}
xsources vcm clk 0 bench_sources
vref vref 0 {vdd}
xiref irefsource vref 0 iref_source
viref irefsource iref 0
vrst rst_n 0 pwl(0 0 1.1u 0 1.102u {vdd})
vpd pd 0 0

* sensor at rest, then +FS and -FS in the phase 1 before each conversion
vstep step 0 pwl(0 8 16.1u 8 16.101u 16 16.6u 16 16.601u 0)
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk rst_n pd exc inp inn outp outn code5 code4 code3 code2 code1 code0 done lomrin
xload outp outn 0 adc_load
* kit MIM of the 1.2 pF feedback geometry
xgain 0 mim_probe w=24.34 l=24.34

.tran 1n 17.3u 0 5n
.control
set num_threads=1
run
linearize
let vod = v(outp) - v(outn)
wrdata calibrate.dat vod v(clk) v(done) v(rst_n) v(step) i(v.xgain.vsense)
.endc
.end
