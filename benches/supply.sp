Lomrin supply current while converting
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
vstep step 0 pulse(0 16 100n 1n 1n 499n 1u)
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

* average over 8 cycles after 2 cycles of start-up, full-scale steps in each
.tran 1n 5u 0 5n
.control
set num_threads=1
run
meas tran idd avg i(vdd) from=1u to=5u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
