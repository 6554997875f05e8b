Lomrin power-down current with the clock running
.include spice/lomrin_analog.spice
.include benches/fixture.spice
.param sensor=2p baseline=0

* supplies and bench sources
vdd vdd 0 {vdd}
xsources vcm clk 0 bench_sources
vref vref 0 {vdd}
xiref irefsource vref 0 iref_source
viref irefsource iref 0
* Power-down is entered after two running cycles. Raised from the operating
* point, it left the comparator's latch at its metastable point at tt and
* 70 C, where both outputs sat at 0.8 V and drew 29 uA.
vpd pd 0 pwl(0 0 1.1u 0 1.102u {vdd})
xcode d5 d4 d3 d2 d1 d0 hs trk 0 fixed_code
vstep step 0 8
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

.tran 1n 4u 0 5n
.control
set num_threads=1
run
meas tran idd avg i(vdd) from=3u to=4u
meas tran ivcm avg i(v.xsources.vvcm) from=3u to=4u
meas tran iiref avg i(viref) from=3u to=4u
let ipd_ua = (abs(idd) + abs(ivcm) + abs(iiref)) * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
