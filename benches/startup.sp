Lomrin start-up from a supply ramp and from power-down release
.include spice/lomrin_analog.spice
.include benches/fixture.spice
.param sensor=2p baseline=0

* supplies ramp over 1 us, power-down from 8 to 9 us
vdd vdd 0 pwl(0 0 1u {vdd})
xsources vcm clk 0 bench_sources
vref vref 0 pwl(0 0 1u {vdd})
xiref irefsource vref 0 iref_source
viref irefsource iref 0
vpd pd 0 pwl(0 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0)
xcode d5 d4 d3 d2 d1 d0 hs trk 0 fixed_code
vstep step 0 8
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

.option klu
.tran 1n 15.05u 0 5n
.control
set num_threads=1
run
linearize
let vod = v(outp) - v(outn)
let common = (v(inp) + v(inn)) / 2
wrdata startup.dat vod common v(clk) v(pd)
.endc
.end
