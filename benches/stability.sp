Lomrin ripple of the ring amplifier at the end of each phase
.include spice/lomrin_analog.spice
.include benches/fixture.spice
.param sensor=1.6p baseline=0

* supplies and bench sources
vdd vdd 0 {vdd}
xsources vcm clk 0 bench_sources
vref vref 0 {vdd}
xiref irefsource vref 0 iref_source
viref irefsource iref 0
vpd pd 0 0
xcode d5 d4 d3 d2 d1 d0 hs trk 0 fixed_code
vstep step 0 8
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

* 8 cycles for the servo, then two cycles recorded
* At the default reltol the ripple at ff_hot and 0 C read 0.79 to 0.94 mV,
* and 0.54 mV with half the tolerance. At 2e-4 it reads 0.43 mV, and 1e-4
* with a 1 ns step moves it by 0.02 mV.
.option klu reltol=2e-4
.tran 0.5n 5.05u 4u 2n
.control
set num_threads=1
run
wrdata stability.dat v(xdut.aop) v(xdut.aon) v(clk)
.endc
.end
