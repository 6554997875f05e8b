Lomrin charge amplifier at code 100000: offset, gain and settling
.include spice/lomrin_analog.spice
.include benches/fixture.spice
.param leadin=8

* supplies and bench sources
vdd vdd 0 {vdd}
xsources vcm clk 0 bench_sources
vref vref 0 {vdd}
xiref irefsource vref 0 iref_source
viref irefsource iref 0
vpd pd 0 0
xcode d5 d4 d3 d2 d1 d0 hs trk 0 fixed_code

* -FS through the lead-in and two conversions, then two at rest and two at
* +FS, each change 100 ns into phase 1. The servo stays in, because its
* own charge on the summing nodes sets their common mode, and with it the
* gain: a fixed trim that balanced the plate and Cref charges left the
* gain 0.14 % high at tt.
.param rest={leadin*500n+1.1u} plus={rest+1u}
vstep step 0 pwl(0 0 {rest} 0 {rest+0.5n} 8 {plus} 8 {plus+0.5n} 16)
xsensor exc inp inn step 0 mems_sensor rest=2p baseline=0

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

.option reltol=1e-4 klu
.save v(outp) v(outn) v(xdut.aop) v(xdut.aon) v(clk) v(step)
.tran 1n {leadin*500n+3.25u} 0 5n
.control
set num_threads=1
run
let vod = v(outp) - v(outn)
let amplifier = v(xdut.aon) - v(xdut.aop)
wrdata amplifier.dat vod amplifier v(clk) v(step)
.endc
.end
