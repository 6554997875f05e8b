Lomrin output noise estimate
.include spice/lomrin_analog.spice
.include benches/fixture.spice
.param sensor=2.4p baseline=0

* amplifier input capacitance of one side (gates, wire, switch junctions) at
* the phase-1 operating point, and the summing node's own capacitance to ground
.param amplifier_input=0.12p summing_parasitic=0.07p

* supplies and bench sources, clock held high for phase 1 and low for phase 2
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

* phase-2 operating point
* In phase 2 the summing nodes and the amplifier inputs have no DC path, and
* ngspice finds no operating point. The summing nodes get 1 Tohm to VCM. Each
* amplifier input gets 1 Gohm to its own inverting output, because the open
* auto-zero switch leaks more than 1 nA at 70 C, which across 1 Tohm rails the
* outputs. Both corners lie below 50 Hz, under the analysis band, and the
* 1 Gohm noise, about 20 uV at the output, is kept in the estimate.
rsummingp inp vcm 1T
rsummingn inn vcm 1T
rinputp xdut.ap xdut.aop 1G
rinputn xdut.an xdut.aon 1G

* clock gate latch
* With CLK low the latch has two DC solutions, and ngspice may pick the
* stopped one, which parks the circuit in phase 1. This pull-down picks the
* running one, which is also the phase-1 state.
rgated xdut.xphases.gated 0 10k

* kit capacitors at this corner: feedback, Cref and array unit geometries
xfeedback 0 mim_probe w=24.34 l=24.34
xreference 0 mim_probe w=31.47 l=31.47
xunit 0 mim_probe w=1.91 l=1.91
xstorage 0 mim_probe w=44.6 l=44.6

* parameters read back in the control block
vsensorvalue sensorvalue 0 {sensor}
vinputvalue inputvalue 0 {amplifier_input}
vparasiticvalue parasiticvalue 0 {summing_parasitic}

* frozen charge of one side, in output volts
* Once phase 2 brings the amplifier input back to its trip point, the charge
* frozen at the end of phase 1 moves the output by C*(v(A) - v(far plate))/Cf
* summed over the summing-node capacitors, plus a term for the amplifier's
* input capacitance. The summing node itself drops out because CC holds it, so
* its reset noise needs no kT/C term of its own. The sensor capacitor reaches
* the summing node through its 1 kohm series resistor, so its term also takes
* the voltage across that resistor. Without it the summing node's wideband
* noise, which the resistor keeps off the sensor capacitor, would be counted
* on that capacitor. The E sources only sense, and their gains are set from
* the measured capacitors before the noise run.
.subckt frozen_charge OUT A PLATE SENSE SUMMING REF FP SUM BH B0 B1 B2 B3 B4 B5
einput o1 0 A 0 1
esensor o1a o1 PLATE 0 1
eseries o2 o1a SENSE SUMMING 1
ereference o3 o2 REF 0 1
efeedback o4 o3 FP 0 1
eservo o5 o4 SUM 0 1
ehalf o6 o5 BH 0 1
ebit0 o7 o6 B0 0 1
ebit1 o8 o7 B1 0 1
ebit2 o9 o8 B2 0 1
ebit3 o10 o9 B3 0 1
ebit4 o11 o10 B4 0 1
ebit5 OUT o11 B5 0 1
.ends
xfrozenp frozenp xdut.ap xsensor.plate xsensor.sensep inp xdut.xexc.refp_bot xdut.xaz.fp xdut.xservo.sum
+ xdut.xdac.bp_h xdut.xdac.bp_0 xdut.xdac.bp_1 xdut.xdac.bp_2 xdut.xdac.bp_3 xdut.xdac.bp_4 xdut.xdac.bp_5 frozen_charge
xfrozenn frozenn xdut.an xsensor.plate xsensor.sensen inn xdut.xexc.refn_bot xdut.xaz.fn xdut.xservo.sum
+ xdut.xdac.bn_h xdut.xdac.bn_0 xdut.xdac.bn_1 xdut.xdac.bn_2 xdut.xdac.bn_3 xdut.xdac.bn_4 xdut.xdac.bn_5 frozen_charge

.control
set num_threads=1
option sparse

tran 10n 600n
meas tran feedback_current find i(v.xfeedback.vsense) at=500n
meas tran reference_current find i(v.xreference.vsense) at=500n
meas tran unit_current find i(v.xunit.vsense) at=500n
meas tran storage_current find i(v.xstorage.vsense) at=500n
meas tran sensor find v(sensorvalue) at=500n
meas tran input find v(inputvalue) at=500n
meas tran parasitic find v(parasiticvalue) at=500n
let feedback = feedback_current / 1e6
let reference = reference_current / 1e6
let unit = unit_current / 1e6
let storage = storage_current / 1e6

* probe gains, each a capacitor over Cf
* servo sense capacitor scaled from Cf by area
let servo = feedback * (6.92 + 0.15)^2 / (24.34 + 0.15)^2
let summing = sensor + reference + 64 * unit + feedback + servo + parasitic
let gain_input = (summing + input * (1 + summing / storage)) / feedback
let gain_sensor = -sensor / feedback
let gain_series = sensor / feedback
let gain_reference = -reference / feedback
let gain_servo = -servo / feedback
let gain_half = -unit / feedback
let gain_bit0 = -unit / feedback
let gain_bit1 = -2 * unit / feedback
let gain_bit2 = -4 * unit / feedback
let gain_bit3 = -8 * unit / feedback
let gain_bit4 = -16 * unit / feedback
let gain_bit5 = -32 * unit / feedback
foreach side p n
  alter e.xfrozen{$side}.einput gain = $&gain_input
  alter e.xfrozen{$side}.esensor gain = $&gain_sensor
  alter e.xfrozen{$side}.eseries gain = $&gain_series
  alter e.xfrozen{$side}.ereference gain = $&gain_reference
  alter e.xfrozen{$side}.efeedback gain = -1
  alter e.xfrozen{$side}.eservo gain = $&gain_servo
  alter e.xfrozen{$side}.ehalf gain = $&gain_half
  alter e.xfrozen{$side}.ebit0 gain = $&gain_bit0
  alter e.xfrozen{$side}.ebit1 gain = $&gain_bit1
  alter e.xfrozen{$side}.ebit2 gain = $&gain_bit2
  alter e.xfrozen{$side}.ebit3 gain = $&gain_bit3
  alter e.xfrozen{$side}.ebit4 gain = $&gain_bit4
  alter e.xfrozen{$side}.ebit5 gain = $&gain_bit5
end
print feedback reference unit storage gain_input > noise.gains

* differential output error frozen at the end of phase 1, and each device's share
noise v(frozenp, frozenn) vvcm dec 20 1k 20g 1
setplot noise2
let frozen = onoise_total
print all > noise.contributions

* output at the hold instant, amplifier and every switch closed in phase 2
alter vclk dc = 0
noise v(outp, outn) vvcm dec 20 1k 20g 1
setplot noise4
print all > noise.amplification
let amplification = onoise_total
setplot noise2
let amplification = noise4.amplification
print frozen amplification > noise.values
.endc
.end
