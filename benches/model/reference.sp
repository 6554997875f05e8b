Lomrin held output at nine fixed points: the charge amplifier's parameters and the model's reference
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
vhs hs 0 0
vtrk trk 0 {vdd}

* -FS at code 100000 through the servo lead-in, then rest and +FS at 100000 for
* the gain and offset. The reference points follow: +FS, rest, -FS at
* 100001, then -FS, rest, +FS at 011110. Each point lasts two cycles, and
* sensor and code change 100 ns into phase 1, as the sequencer's code does.
* The servo stays in, because its charge on the summing nodes sets their
* common mode and with it the gain.
.param t0={leadin*500n+1.1u}
vstep step 0 pwl(0 0 {t0} 0 {t0+0.5n} 8 {t0+1u} 8 {t0+1u+0.5n} 16 {t0+3u} 16 {t0+3u+0.5n} 8
+ {t0+4u} 8 {t0+4u+0.5n} 0 {t0+6u} 0 {t0+6u+0.5n} 8 {t0+7u} 8 {t0+7u+0.5n} 16)
vd5 d5 0 pwl(0 {vdd} {t0+5u} {vdd} {t0+5u+0.5n} 0)
vd4 d4 0 pwl(0 0 {t0+5u} 0 {t0+5u+0.5n} {vdd})
vd3 d3 0 pwl(0 0 {t0+5u} 0 {t0+5u+0.5n} {vdd})
vd2 d2 0 pwl(0 0 {t0+5u} 0 {t0+5u+0.5n} {vdd})
vd1 d1 0 pwl(0 0 {t0+5u} 0 {t0+5u+0.5n} {vdd})
vd0 d0 0 pwl(0 0 {t0+2u} 0 {t0+2u+0.5n} {vdd} {t0+5u} {vdd} {t0+5u+0.5n} 0)
xsensor exc inp inn step 0 mems_sensor rest=2p baseline=0

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

.option reltol=1e-4 klu
.save v(outp) v(outn) v(xdut.aop) v(xdut.aon) v(clk) v(step) v(d0) v(d5)
.tran 1n {leadin*500n+9.25u} 0 5n
.control
set num_threads=1
run
let vod = v(outp) - v(outn)
let amplifier = v(xdut.aon) - v(xdut.aop)
wrdata reference.dat vod amplifier v(clk) v(step) v(d0) v(d5)
.endc
.end
