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
that the summing nodes end amplification at VCM. A 6-bit binary array of
8.5 fF MIM units per side cancels the baseline difference. At reset release a
successive-approximation search sets the array code from the sign of the held
output, read by a StrongARM comparator.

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

Transfer and timing
-------------------

The held output follows Vod = 2·ΔC·VCM/Cf,ref, where ΔC is the sensor change
per side and Cf,ref is the kit's 1.2 pF MIM of the feedback geometry at the
corner. The sample is held from the rising clock edge, about 250 ns after the
start of amplification. Calibration takes 29 clock cycles from reset release:
16 cycles of start-up wait, then two cycles for each of the six bits. DONE
rises at the 29th rising clock edge, and every later cycle is a conversion with
the kept code.

Results
-------

The table gives the range of each figure at each corner, from the run named in
its first line. The ring amplifier is simulated from its extracted layout
(capacitance only) in every bench, and the other blocks as schematics with
estimated wire loads. The Netlist column is the sign-off command's own label,
which reads schematic for these mixed runs. No figure in this table is from
the model. The residual rows
state the offset left after calibration at each baseline (−0.8, 0 and
+0.8 pF). Rows that miss their limit are listed, with the mechanism, in
``signoff/pending``.

.. include:: results.rst

Figures
-------

.. image:: plots/calibration.png

Output during calibration at a +0.8 pF baseline at tt (tracking in phase 2, held in phase 1), followed by
conversions at rest, +FS and −FS.

.. image:: plots/settling.png

Distance of the held output from its final value during a −FS to +FS
conversion at tt with both rest values at 2.4 pF (first-cut run, schematic).

.. image:: plots/ringamp_layout.png

Ring amplifier layout, 71 by 292 µm, drawn by ``make layout`` and pictured by
``make layout-plot``. The capacitor row of the switched-capacitor CMFB is at
the top, the input pairs and tails are interleaved with dummies at the row
ends, and the P half of each row is mirrored by the N half.
