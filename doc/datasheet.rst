Lomrin datasheet
================

Lomrin converts the difference of two sensor capacitances into a held
differential voltage for the chip's ADC. The plate of the sensor is stepped
from VSS to VCM at the start of each amplification phase, and the charge that
the step pushes through the sensor lands on a 1.2 pF MIM feedback capacitor of
a switched-capacitor charge amplifier. The amplifier is a fully differential
ring amplifier with a current-reuse first stage, inverter second stages whose
dead zone is set by a res_high_po resistor, thick-oxide last stages and a
switched-capacitor CMFB. Two 2 pF MIM capacitors driven in antiphase remove
the sensor's common-mode charge, and a background servo trims their drive so
that the summing nodes end amplification at VCM. In auto-zero the summing
nodes are reset to VCM and tied together, so the amplifier's stored offset
does not depend on the previous conversion. A 6-bit binary array of
8.5 fF MIM units per side cancels the baseline difference. A step of one code
moves one unit on each side between a rail that steps with the plate and one
that steps in antiphase, so it shifts the cancelled sensor difference by four
units, 34 fF at nominal capacitance. That is coarser than the specification's
25 fF steps, so that the array still spans ±0.8 pF at cap low. At reset
release a successive-approximation search sets the array code from the sign
of the held output, read by a StrongARM comparator.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 2 MHz, high for auto-zero and low for amplification
   * - Reference current
     - 10 µA into IREF
   * - Common mode
     - 0.9 V at VCM
   * - Sensor
     - two capacitors of 2 pF ±20 % on a shared plate, ±0.4 pF at full scale, 1 kΩ leads
   * - Load
     - 1 pF ADC sampling capacitor on OUTP and on OUTN
   * - Full scale
     - 0.6 V differential, Vod = 2·ΔC·VCM/Cf

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VCM
     - input
     - 0.9 V common mode, excitation level, summing-node reset level and CMFB reference
   * - IREF
     - input
     - 10 µA into the pin
   * - CLK
     - input
     - 2 MHz, high for auto-zero (phase 1), low for amplification (phase 2)
   * - RST_N
     - input
     - low resets the sequencer, and calibration starts at its release
   * - PD
     - input
     - high powers every block down and stops the internal clock
   * - EXC
     - output
     - drives the sensor's shared plate
   * - INP, INN
     - inout
     - sensor sense lines (the summing nodes)
   * - OUTP, OUTN
     - output
     - held sample, VCM ± 0.3 V at full scale, valid while CLK is high
   * - CODE[5:0], DONE
     - output
     - calibration code and done flag

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - Auto-zero (phase 1): summing nodes at VCM, Cf discharged, amplifier in unity feedback on CC
     - CLK high, 250 ns
   * - Amplification (phase 2): plate steps from VSS to VCM, charge lands on Cf, hold tracks
     - CLK low, 250 ns
   * - Settling deadline of the held output
     - 150 ns after the falling CLK edge
   * - Sample held and valid for the ADC
     - from the rising CLK edge to the next falling edge
   * - Comparator strobe during calibration
     - at most 14 ns after the falling CLK edge, on the held sample
   * - Start-up wait after reset or power-down release
     - 16 cycles
   * - Calibration, bits 5 to 0, two cycles each
     - cycles 17 to 28, DONE at the 29th rising edge
   * - Power-down entry
     - PD high stops the clock (parked high), DONE falls at once

Non-overlap gaps between the phases are at least 2 ns and the early phase-2
edge leads by at least 1 ns at every corner (phases testbench). When PD falls
the sequencer waits 16 cycles, then converts with the kept code if calibration
had finished, or restarts calibration if it had not.

Transfer
--------

The held output follows Vod = 2·ΔC·VCM/Cf,ref, where ΔC is the sensor change
per side and Cf,ref is the kit's 1.2 pF MIM of the feedback geometry at the
corner. The sample is held from the rising clock edge, about 250 ns after the
start of amplification. Calibration takes 29 clock cycles from reset release:
16 cycles of start-up wait, then two cycles for each of the six bits. DONE
rises at the 29th rising clock edge, and every later cycle is a conversion with
the kept code.

Results
-------

The table gives the range of each figure at each corner from the run named
in its first line. Its Source column marks each row. Extracted rows simulate
the drawn ring amplifier from its layout (capacitance only) and the other
analog blocks as schematics with estimated wire loads. Model rows come from
the real-number model, with parameters from block runs at the same corner.
The logic rows come from the sequencer's RTL around the model and from its
routed gates. The noise row is an estimate from .noise and kT/C, because
ngspice has no periodic noise analysis. Rows that miss their limit are
listed, with the mechanism, in ``signoff/pending``.

.. include:: results.rst

The power-down row includes the sequencer as kit cells from its routed
netlist. These cell netlists leak less than the kit's Liberty says (about 10
and 90 nA at 70 C at tt and ff from the Liberty, 1 to 8 nA simulated), so
the power-down figure at ff_hot would read about 0.33 µA with the Liberty's
leakage. The sequencer passes the stock OpenROAD flow on sky130hd with no
routing violation, with setup checked at the slow Liberty corner and hold at
the fast one, each with a 5 % derate.

Offsets after calibration
-------------------------

The residual is the held output at rest after calibration, offsets included,
in % of the 0.6 V full scale, for each baseline and corner of the whole
circuit with its logic. The mismatch samples are fixed-seed runs at tt.

.. include:: offsets.rst

With mismatch at the extreme corners, the whole circuit calibrated at −0.8
and +0.8 pF at ss_cold and ff_hot, without mismatch and in four fixed-seed
samples each, to residuals of 0.60 to 1.22 % at ss_cold and 1.40 to 1.83 %
at ff_hot, DONE at cycle 29 in every run (``doc/calibration_mismatch.rst``,
made by ``make calibration-mismatch`` outside CI on commit 91fd12d, ring
amplifier extracted from its earlier layout, before the switch across the
summing nodes). That record was not repeated for the present design.
The comparator's decisions on held samples of ±10 to ±533 mV, each after a
trial decision of either sign, are checked at every corner with four
mismatch samples in the comparator_decisions row.

The model calibrates over the whole baseline range in ``doc/model_calibration.rst``
(33 baselines from −0.8 to +0.8 pF at each corner, residual and code for
each, largest residual 2.12 % at tt, 2.31 % at ss_cold and 2.10 % at ff_hot,
DONE at cycle 29), with parameters from the model bench's block runs at that
corner. These model records were made with the model bench's first
arrangement (two whole-circuit runs, commit 91b59ed), whose parameters
match the present bench's to four digits.

Model
-----

The real-number model (``model/lomrin_model.sv``, described in the model
reference document) computes each held sample from the gain, offset,
settling, noise, comparator offset and array steps that the model bench
measures at the same corner. Capacitors, array steps and the comparator
come from runs of those blocks alone. Gain, offset and settling come from
the whole analog circuit at code 100000, because the common-mode servo sets
the summing nodes' common mode and with it the gain. The model's settled
output agrees with the transistors at six points (−FS, rest and +FS at codes
100001 and 011110) within the model_agreement row of the table above. At
ss_cold the ring amplifier rests anywhere in its dead zone, so the held
values there depend on the conversions before them by about 0.26 mV, which
the model, with no memory between conversions, does not follow (model bench
document).

Figures
-------

.. image:: plots/transfer.png

Held output over the 17-point sweep with both rest values at 2.4 pF, at each
corner (linearity bench of the run named above, ring amplifier extracted).

.. image:: plots/inl.png

Deviation of the same sweeps from their end-point lines, with the 0.05 %
limit.

.. image:: plots/settling.png

Distance of the held output from its final value during a −FS to +FS
conversion at tt with both rest values at 2.4 pF (settle bench of the run
named above, ring amplifier extracted).

.. image:: plots/calibration.png

Output during calibration at a +0.8 pF baseline at tt (tracking in phase 2,
held in phase 1), followed by conversions (calibrate bench of the run named
above, ring amplifier extracted).

.. image:: plots/model_spectrum.png

Spectrum of a full-scale 198.4 Hz sine on the model at 2 MS/s at tt, with
the model's noise (``make model-sine``, model, SNDR 60.2 dB at tt, 60.7 dB
at ss_cold and 60.0 dB at ff_hot).

.. image:: plots/ringamp_layout.png

Ring amplifier layout, 112.8 by 240.5 µm, drawn by ``make layout`` and
pictured by ``make layout-plot``. The capacitor row of the switched-capacitor
CMFB is at the top. The second stages, their RB resistors and the last stages
share one row, so each second-stage node is a short track of 1.6 to 2.6 fF
beyond its devices' own capacitance (``make netcaps``). The input pairs and
tails are interleaved with dummies at the row ends and a tap ring around each
pair, the bias and replica devices sit among the tail units they mirror, and
the P half of each row is mirrored by the N half.
