Real-number model
=================

The model (``model/lomrin_model.sv``) computes each conversion of the front
end from the circuit's equations with real numbers, so that records too long
for transistor runs (calibration sweeps, sine records) run in Icarus in
seconds. Its parameters come from block simulations at one corner, written
to a parameter file, and nothing in the model stands in for a missing one.

Conversion
----------

The settled differential output of one conversion is

.. code-block:: text

   vod_final = offset
             + (1 - gain_error) * vexc * ((csp - csn) - (cref_p - cref_n)) / cf
             + sum over bits i of (code[i] - ref[i]) * step_i    (ref = 100000)
             + hs * step_h

where csp and csn are the sensor capacitances of the P and N sides. Output and
code rise together, so a positive baseline (csp above csn) is answered by a
code below 100000.

At the falling CLK edge the amplifier leaves its auto-zero level (0 V). It
slews at ``slew`` until it is within slew·tau of vod_final and then settles
exponentially with ``tau``. The hold tracks in phase 2 while TRK was high at
the falling edge and freezes at the rising edge, and the model adds gaussian
noise of rms ``noise`` to each held sample from a fixed seed. The comparator
reads the held sample at the falling edge, before the next conversion starts:
COMP is high when vod + comp_offset is positive. PD high replaces the held
sample and the comparator's state with seeded random values, and no
conversion is held while PD is high.

Ports
-----

========= ========= ===================================================
Port      Direction Function
========= ========= ===================================================
clk       input     gated clock, high in phase 1
pd        input     power-down
code[5:0] input     array code from the sequencer
hs        input     H active
trk       input     hold tracks in the coming phase 2
csp, csn  input     sensor capacitances, real, in F
vod       output    held differential output, real, in V
comp      output    comparator decision
========= ========= ===================================================

An unknown code, hs or trk at a falling edge makes COMP unknown and holds no
conversion, so a fault of the logic shows in its testbench.

Parameter file
--------------

The file holds one ``name value`` pair a line in SI units. Lines that start
with ``#`` and empty lines are skipped. The task ``load_parameters(path,
with_noise)`` reads it, and a missing file, a missing, repeated or unknown
name, a value that is not a plain number (a unit suffix such as ``1.2p``
included), a line with a third field, or a non-positive vexc, cf, slew or tau
stops the simulation. The model stops as well when it is clocked before a
file is loaded.

=========== ================================================================ ====
Name        Meaning                                                          Unit
=========== ================================================================ ====
vexc        excitation step on the sensor plate, end of phase 1 to end of     V
            phase 2
cf          feedback capacitance, mean of the two sides                      F
cref_p      antiphase reference capacitor, P side                            F
cref_n      antiphase reference capacitor, N side                            F
gain_error  static loop gain error, positive when the output is low          1
offset      held vod with csp = csn, code 100000 and H off                   V
step0-step5 change of vod when bit i rises, the others fixed                 V
step_h      change of vod when H rises                                       V
slew        differential slew rate of the amplifier output                   V/s
tau         time constant of the linear settling                             s
noise       output noise per held sample, rms differential                   V
comp_offset comparator input offset, differential                            V
=========== ================================================================ ====

The typed-in sets of ``tests/cases/`` say on their first line what they
represent. They are test inputs and never stand for a corner.

Runs
----

``scripts/model.tcl`` holds the procs that run the model. Each raises an
error on any failure of the simulation or of its output.

================================================= ===================================================
Proc                                              Result
================================================= ===================================================
``model::compile WORKDIR``                        the Icarus image of the runner
``model::points PARAMS POINTS WORKDIR``           the held vod of the second of two conversions at
                                                  each point {csp csn code hs}, without noise,
                                                  because the transistor reference is silent in a
                                                  transient run
``model::sine PARAMS WORKDIR``                    the SNDR in dB of a full-scale sine, with noise
``model::calibration PARAMS BASELINES WORKDIR``   code, cycles to DONE and residual of the
                                                  sequencer calibrating the model from reset
                                                  release at each baseline
================================================= ===================================================

The sine moves both sensor capacitors 0.4 pF in antiphase about 2 pF with
code 100000 and H off. It runs 131072 conversions at 2 MS/s over 13 periods
(198.4 Hz). Thirteen is prime and the record is a power of two, so every
sample falls on its own phase. The SNDR is the rms of a three-parameter sine
fit at the known frequency over the rms of what the fit leaves, dc aside
(IEEE Std 1241, Terminology and Test Methods for Analog-to-Digital
Converters).

The sequencer's testbench runs the RTL against the model with the four
typed-in sets of ``tests/cases/``. They combine the array steps of the
cap-low and cap-high corners in the architecture (20.5 and 27.7 mV a code)
with comparator offsets of ±4.5 mV, amplifier offsets of ±3 mV and 0.34 mV
of noise. Each set is calibrated at 39 baselines from −0.9 to +0.9 pF, and
power-down and reset are raised at every cycle of the search. A residual
must lie within half the largest code step, the error of H against half a
step, the comparator offset and five times the noise. Beyond ±0.8 pF, a
code at the end of the range is also accepted when the array cannot reach
the baseline.
