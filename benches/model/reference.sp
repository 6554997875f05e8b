Lomrin held output at six fixed points, the transistor reference of the model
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

* The first point holds through the servo's lead-in, then each point lasts
* two cycles. Sensor and code change 100 ns into phase 1, as the sequencer's
* code does, with 0.5 ns edges: -FS, rest, +FS at code 100001, then +FS,
* rest, -FS at code 011110.
.param p1={leadin*500n+1.1u} p2={p1+1u} p3={p2+1u} p4={p3+1u} p5={p4+1u}
vstep step 0 pwl(0 0 {p1} 0 {p1+0.5n} 8 {p2} 8 {p2+0.5n} 16 {p4} 16 {p4+0.5n} 8 {p5} 8 {p5+0.5n} 0)
vd5 d5 0 pwl(0 {vdd} {p3} {vdd} {p3+0.5n} 0)
vd4 d4 0 pwl(0 0 {p3} 0 {p3+0.5n} {vdd})
vd3 d3 0 pwl(0 0 {p3} 0 {p3+0.5n} {vdd})
vd2 d2 0 pwl(0 0 {p3} 0 {p3+0.5n} {vdd})
vd1 d1 0 pwl(0 0 {p3} 0 {p3+0.5n} {vdd})
vd0 d0 0 pwl(0 {vdd} {p3} {vdd} {p3+0.5n} 0)
xsensor exc inp inn step 0 mems_sensor rest=2p baseline=0

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

.option reltol=1e-4 klu
.save v(outp) v(outn) v(clk) v(step) v(d0)
.tran 1n {leadin*500n+6.25u} 0 5n
.control
set num_threads=1
run
let vod = v(outp) - v(outn)
wrdata reference.dat vod v(clk) v(step) v(d0)
.endc
.end
