Lomrin output noise estimate
.include spice/lomrin_analog.spice
.include benches/fixture.spice
.param sensor=2.4p baseline=0

* supplies and bench sources, clock held high for phase 1
vdd vdd 0 {vdd}
vvcm vcmsource 0 dc {vcm} ac 1
rvcm vcmsource vcm 100
vclk clksource 0 {vdd}
rclk clksource clk 50
vref vref 0 {vdd}
xiref irefsource vref 0 iref_source
viref irefsource iref 0
vpd pd 0 0
xcode d5 d4 d3 d2 d1 d0 hs trk 0 fixed_code
vstep step 0 8
xsensor exc inp inn step 0 mems_sensor rest={sensor} baseline={baseline}

xdut vdd 0 vcm iref clk pd exc inp inn outp outn d5 d4 d3 d2 d1 d0 hs trk q ckl lomrin_analog
xload outp outn 0 adc_load

* kit capacitors at this corner: feedback, Cref and array unit geometries
xfeedback 0 mim_probe w=24.34 l=24.34
xreference 0 mim_probe w=31.47 l=31.47
xunit 0 mim_probe w=1.91 l=1.91

.control
set num_threads=1

* amplifier noise that auto-zero stores on CC, at its inputs
noise v(xdut.ap, xdut.an) vvcm dec 20 1k 20g
setplot noise2
let frozen_total = onoise_total
set frozen = $&frozen_total

tran 10n 600n
meas tran feedback_current find i(v.xfeedback.vsense) at=500n
meas tran reference_current find i(v.xreference.vsense) at=500n
meas tran unit_current find i(v.xunit.vsense) at=500n
let feedback = feedback_current / 1e6
let reference = reference_current / 1e6
let unit = unit_current / 1e6
let frozen = $frozen
print feedback reference unit frozen > noise.values
.endc
.end
