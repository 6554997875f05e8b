Model bench
===========

The model bench (bench ``model`` of ``signoff/lomrin.toml``, run by
``scripts/model_bench.tcl``) gives the real-number model its parameters at
each corner and compares it with the transistors there. At every corner it
runs four ngspice decks of ``benches/model/`` and the project's noise deck,
writes ``model.params`` in its run folder, runs the whole analog circuit at
six fixed points, runs the model at the same points and prints two figures:

============================= =====================================================================
Figure                        Definition
============================= =====================================================================
``model.agreement_pct``       largest difference of the model from the transistors over the six
                              points, in % of the 0.6 V full scale
``model.sndr_db``             SNDR of the model on the full-scale sine of the model's reference
                              document, with the noise parameter below
============================= =====================================================================

Each deck includes the corner's header and cells from the sign-off command,
so the ring amplifier is its extracted layout and the other blocks are
schematics. Any ngspice error line, a run that stops early, a record that
ends too soon or a measured value outside its plausible range stops the
bench with an error. Nothing is carried over from an earlier run.

Parameters
----------

Charges are counted by the simulator itself. Each summing node of the
capacitor deck is held at VCM by a source whose current is integrated into
1 pF, so 1 V of counter is 1 pC pushed into the node. Differences of the
written currents summed afterwards were off by up to 0.5 %, because ngspice
changes its integration method at breakpoints.

=========================== ============ ==================================================================
Parameter                   Deck         Measurement
=========================== ============ ==================================================================
vexc                        capacitors   plate step of the excitation block into the bench sensor at rest
                                         (2 pF a side, 1 kΩ leads), end of phase 1 to end of phase 2
cref_p, cref_n              capacitors   change of the charge into each held summing node per volt of trim,
                                         between trims of 0.8 and 1.0 V
cf                          capacitors   charge into each held summing node of the auto-zero block per
                                         volt of a 0.3 V output step in phase 2, mean of the two sides
step0 to step5, step_h      capacitors   (1 − gain_error)·q/cf, where q is the change of the differential
                                         charge of the array when the bit or H rises from code 100000
                                         (bit 5 from 000000), one code a cycle
gain_error                  amplifier    1 − (v(+FS) − v(−FS))·cf / (vexc·1.6 pF), from held outputs
offset                      amplifier    held output at rest, plus the Cref term of the equation
slew, tau                   amplifier    the last +FS conversion of the amplifier's output: the model
                                         crosses half the step and enters a band of 0.1 % of the step
                                         when the circuit last does (a fit of the tail alone gave 40 ns
                                         at ss_cold, where the amplifier creeps in its dead zone, and left
                                         the model 0.9 mV short at the hold instant)
noise                       noise        the project's noise estimate (the noise bench's deck and
                                         post-processing) with the sensor at 2 pF and at the corner's own
                                         temperature
comp_offset                 comparator   minus the mean of the two inputs at which the decision changes, on
                                         a ramp from −3 to +3 mV and back, 60 strobes each way
=========================== ============ ==================================================================

The amplifier deck is the whole analog circuit at code 100000, with the
common-mode servo. The servo's own charge on the summing nodes sets their
common mode at the end of phase 2, and every millivolt of it moves the gain
by about 0.11 %. The servo settles the trim about 40 mV above the level at
which the plate and Cref charges balance (0.938 against 0.900 V at tt), and
a run of the blocks with the trim held at the balance level gave a gain
0.14 % above the whole circuit's. The amplifier deck therefore keeps the
servo, and it steps the sensor as the reference does (−FS through the
lead-in, then rest and +FS, two conversions each), so that the servo's reply
to each step is the same in both runs.

The noise parameter is the whole analog circuit's estimate rather than a
block's, so that it is the same quantity as the noise row. It holds the
frozen summing-node charge, the phase-2 .noise and the hold's kT/C, and is
an estimate because ngspice has no periodic noise analysis.

Transistor reference
--------------------

The reference deck (``benches/model/reference.sp``) runs ``lomrin_analog``
with the bench sensor, 1 kΩ leads, the ADC load and the bench sources, at
rest 2 pF and baseline 0, with H off and the code and sensor set by bench
sources with 0.5 ns edges. After the lead-in each point lasts two
conversions and the second is compared, as the model runs its points.

===== ============ ======== =====
Point csp, csn     Code     H
===== ============ ======== =====
1     1.6, 2.4 pF  100001   0
2     2.0, 2.0 pF  100001   0
3     2.4, 1.6 pF  100001   0
4     2.4, 1.6 pF  011110   0
5     2.0, 2.0 pF  011110   0
6     1.6, 2.4 pF  011110   0
===== ============ ======== =====

Codes 100001 and 011110 use every bit, so a step that is wrong, missing or
on the wrong bit shows. The planted fault ``tests/faults/code_bits_swapped.patch``
crosses D1 and D0 at the array's instance, which the array deck cannot see.
On a patched copy at tt every point moved by about 25 mV, one step, and the
figure read 4.30 %.

Lead-in
~~~~~~~

The servo starts from the operating point, where its held gate node is left
where the solver puts it, and needs several cycles to reach its level. The
lead-in is the number of cycles before the first point's two conversions.
The bench uses 8 cycles at every corner, the shortest that moves no value by
0.06 mV (a tenth of the agreement limit) when it is lengthened by two cycles
at all three corners.

Point 1 holds through the lead-in, so one run with a long first point gives
its value for every lead-in. The other five points were compared in runs of
the reference deck with the lead-in as set and two cycles longer.

========= ========================================== ================================
Corner    Point 1, lead-in against two cycles more    Six points, 8 against 10 cycles
========= ========================================== ================================
tt        3 cycles: 0.345 mV, 4 cycles: 0.017 mV      0.022 mV (point 6)
ss_cold   6 cycles: 0.139 mV, 7 cycles: 0.036 mV      0.041 mV (point 1)
ff_hot    7 cycles: 0.064 mV, 8 cycles: 0.022 mV      0.022 mV (point 1)
========= ========================================== ================================

Tolerance
~~~~~~~~~

The decks run at reltol 1e-4 (the comparator at the default 1e-3) with KLU.
Halving reltol in every deck moved the figure by less than 0.06 mV at both
corners where it was run. At ss_cold single points moved by up to 0.1 mV,
where the dead-zone residual below makes the held values sensitive.

========= ==================== ==================== ========== ===========================
Corner    As set               reltol halved        Moved      Largest move of one point
========= ==================== ==================== ========== ===========================
tt        0.0504 % (0.302 mV)  0.0530 % (0.318 mV)  0.016 mV   0.017 mV (point 1)
ss_cold   0.1225 % (0.735 mV)  0.1187 % (0.712 mV)  0.023 mV   0.097 mV (point 6)
========= ==================== ==================== ========== ===========================

Results
-------

Runs of ``signoff sim signoff/lomrin.toml model --corner CORNER`` on the
commit that added the bench, ring amplifier extracted and the other blocks
schematic. The model's values come from ``model::points``, without noise.

Parameter values
~~~~~~~~~~~~~~~~

=============== ======= ============ ============ ============
Parameter       Unit    tt           ss_cold      ff_hot
=============== ======= ============ ============ ============
vexc            V       0.89998      0.90001      0.89999
cf              pF      1.1995       1.3479       1.0593
cref_p          pF      1.9996       2.2430       1.7690
cref_n          pF      1.9996       2.2430       1.7690
gain_error      %       0.1440       −0.0242      0.3270
offset          mV      12.744       13.842       11.693
step0           mV      25.435       27.667       23.280
step1           mV      50.870       55.334       46.559
step2           mV      101.74       110.67       93.12
step3           mV      203.48       221.34       186.24
step4           mV      406.96       442.67       372.47
step5           mV      813.92       885.34       744.94
step_h          mV      −12.718      −13.834      −11.640
slew            V/µs    14.84        10.03        19.06
tau             ns      14.50        20.20        18.90
noise           µV      416          348          482
comp_offset     mV      0.000        0.000        0.000
=============== ======= ============ ============ ============

The offset is mostly the array's own: at code 100000 one unit more is in
phase on the P side than on the N side. The comparator changes its decision
within the ramp's 0.1 mV spacing of zero at every corner, with 0.05 mV
between the two directions, so its offset reads 0 at this resolution.

Points
~~~~~~

Held output in mV, transistors, model and the model's difference.

========= ===== ============ ============ ============
Corner    Point Transistors  Model        Difference
========= ===== ============ ============ ============
tt        1     −561.33      −561.18      +0.148
tt        2     38.19        38.18        −0.013
tt        3     637.40       637.54       +0.140
tt        4     561.32       561.24       −0.080
tt        5     −38.13       −38.13       +0.006
tt        6     −637.79      −637.49      +0.302
ss_cold   1     −492.07      −492.80      −0.735
ss_cold   2     41.47        41.51        +0.043
ss_cold   3     575.61       575.82       +0.207
ss_cold   4     492.80       492.82       +0.019
ss_cold   5     −41.49       −41.49       +0.001
ss_cold   6     −575.78      −575.80      −0.026
ff_hot    1     −642.59      −642.49      +0.102
ff_hot    2     35.00        34.97        −0.031
ff_hot    3     712.32       712.43       +0.110
ff_hot    4     642.62       642.60       −0.026
ff_hot    5     −34.90       −34.87       +0.039
ff_hot    6     −712.64      −712.33      +0.319
========= ===== ============ ============ ============

========= ================== ========= =================================
Corner    model_agreement    sndr_db   Row
========= ================== ========= =================================
tt        0.050 %            60.17     met
ss_cold   0.123 %            60.71     missed, listed in signoff/pending
ff_hot    0.053 %            59.95     met (SNDR, a stretch row, missed)
========= ================== ========= =================================

The model stays within 0.32 mV of the transistors at tt and ff_hot. The
largest difference is at point 6, whose second conversion after the step
from rest still carries about 0.3 mV of the servo's reply to the output
common-mode change, which the model, with no memory between conversions,
does not have. At ss_cold the effect of bit 0 in the transistors depends on
the output level (28.48 mV at −FS, 27.62 mV at rest and 27.53 mV at +FS,
from the amplifier and reference runs), and the model's single step0 of
27.67 mV cannot follow it. Probed at the end of phase 2 at −FS, the ring
amplifier comes to rest in its dead zone with −0.06 mV at its input at code
100000 and −0.22 mV at code 100001, and the summing nodes differ by 0.17 mV
accordingly, although the output moves by only 29 mV. The residual depends on
where the amplifier enters its dead zone, not on the output level, so a
linear model cannot follow it. The INL row, which misses at ss_cold, lists the
same dead-zone residual among its causes.

Cost
----

Core time (user plus system from ``/usr/bin/time``) of one
``signoff sim signoff/lomrin.toml model --corner CORNER`` run, on a machine
shared with other simulations:

========= ============
Corner    Core time
========= ============
tt        686 s
ff_hot    690 s
ss_cold   720 s
========= ============

The reference deck run alone took 405 to 444 s for 22 cycles, about 19 s a
clock cycle, so its 20 cycles take about 370 s and the amplifier deck's 14
about 260 s. The capacitor deck takes about 20 s, the noise deck 20 s, the
comparator deck 8 s and the model's points and sine 6 s.

This is about three times the 4 core-minutes that a bench rerun by a planted
fault at every corner may take, and it is listed in ``signoff/pending``. The six
points of the reference alone (12 cycles) take about 230 s before any
lead-in. Halving reltol cost only 4 to 15 % more, so the tolerance is not what
makes them slow. The savings within reach are a warm start of the reference
from the servo's state at the end of the amplifier run (about 6 cycles,
2 minutes) and running the amplifier's conversions and the reference in one
transient after one lead-in (about 10 cycles, 3 minutes), which gives up
keeping the parameters and the reference in separate runs. Neither brings a
corner under 4 core-minutes.
