Model bench
===========

The model bench (bench ``model`` of ``signoff/lomrin.toml``, run by
``scripts/model_bench.tcl``) gives the real-number model its parameters at
each corner and compares it with the transistors there. At every corner it
runs three ngspice decks of ``benches/model/`` and the project's noise deck,
writes ``model.params`` in its run folder, runs the model at the six points
of the transistor reference and prints two figures:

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
gain_error                  reference    1 − (v(+FS) − v(−FS))·cf / (vexc·1.6 pF), from held outputs
offset                      reference    held output at rest, plus the Cref term of the equation
slew, tau                   reference    the +FS conversion of the amplifier's output: the model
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

Gain, offset and settling come from the first three points of the
whole-circuit deck, at code 100000, with the common-mode servo. The servo's
own charge on the summing nodes sets their common mode at the end of phase
2, and every millivolt of it moves the gain by about 0.11 %. The servo
settles the trim about 40 mV above the level at which the plate and Cref
charges balance (0.938 against 0.900 V at tt), and a run of the blocks with
the trim held at the balance level gave a gain 0.14 % above the whole
circuit's, so the charge amplifier cannot be taken apart from the servo for
these three parameters.

The noise parameter is the whole analog circuit's estimate rather than a
block's, so that it is the same quantity as the noise row. It holds the
frozen summing-node charge, the phase-2 .noise and the hold's kT/C, and is
an estimate because ngspice has no periodic noise analysis.

Transistor reference
--------------------

The whole-circuit deck (``benches/model/reference.sp``) runs
``lomrin_analog`` with the bench sensor, 1 kΩ leads, the ADC load and the
bench sources, at rest 2 pF and baseline 0, with H off and the code and
sensor set by bench sources with 0.5 ns edges. The sensor sits at −FS with
code 100000 through the servo lead-in. Each point then lasts two conversions and
the second is read, as the model runs its points. The first three points
give the charge amplifier's parameters and the last six are the reference.

===== ============ ======== ==========================
Point csp, csn     Code     Use
===== ============ ======== ==========================
A1    1.6, 2.4 pF  100000   gain (end of lead-in)    
A2    2.0, 2.0 pF  100000   offset
A3    2.4, 1.6 pF  100000   gain, slew and tau
1     2.4, 1.6 pF  100001   reference
2     2.0, 2.0 pF  100001   reference
3     1.6, 2.4 pF  100001   reference
4     1.6, 2.4 pF  011110   reference
5     2.0, 2.0 pF  011110   reference
6     2.4, 1.6 pF  011110   reference
===== ============ ======== ==========================

Codes 100001 and 011110 use every bit, so a step that is wrong, missing or
on the wrong bit shows. The planted fault ``tests/faults/code_bits_swapped.patch``
crosses D1 and D0 at the array's instance, which the array deck cannot see.
On a patched copy at tt every point moved by about 25 mV, one step, and the
figure read 4.30 % (first arrangement below).

The first arrangement of the bench ran the charge amplifier's points and
the reference in two whole-circuit runs, each after its own lead-in, with
the reference in the order −FS, rest, +FS at 100001 and +FS, rest, −FS at
011110. One run after one lead-in takes 26 cycles instead of 34 and saves
about 30 % of the bench's time. Its lead-in and tolerance comparisons below
were made on the first arrangement, except where a line says otherwise.

Lead-in
~~~~~~~

The servo starts from the operating point, where its held gate node is left
where the solver puts it, and needs several cycles to reach its level. The
lead-in is the number of cycles before the first point's two conversions.
The bench uses 8 cycles at every corner, the shortest that moves no value by
0.06 mV (a tenth of the agreement limit) when it is lengthened by two cycles
at all three corners.

========= ========================================== ================================
Corner    First point, lead-in against two more       Six points, 8 against 10 cycles
========= ========================================== ================================
tt        3 cycles: 0.345 mV, 4 cycles: 0.017 mV      0.022 mV
ss_cold   6 cycles: 0.139 mV, 7 cycles: 0.036 mV      0.041 mV
ff_hot    7 cycles: 0.064 mV, 8 cycles: 0.022 mV      0.022 mV
========= ========================================== ================================

Tolerance
~~~~~~~~~

The decks run at reltol 1e-4 (the comparator at the default 1e-3) with KLU.

========= ============ ==================== ==================== ==========
Corner    Arrangement  As set               reltol halved        Moved
========= ============ ==================== ==================== ==========
tt        first        0.0504 % (0.302 mV)  0.0530 % (0.318 mV)  0.016 mV
ss_cold   first        0.1225 % (0.735 mV)  0.1187 % (0.712 mV)  0.023 mV
ss_cold   one run      0.0790 % (0.474 mV)  0.0724 % (0.434 mV)  0.040 mV
========= ============ ==================== ==================== ==========

Results
-------

Runs of ``signoff sim signoff/lomrin.toml model --corner CORNER`` on the
bench as it stands (one whole-circuit run), ring amplifier extracted and the
other blocks schematic. The model's values come from ``model::points``,
without noise.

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
tt        1     637.69       637.54       −0.149
tt        2     38.20        38.18        −0.018
tt        3     −561.43      −561.18      +0.248
tt        4     −637.69      −637.49      +0.200
tt        5     −38.14       −38.13       +0.010
tt        6     561.29       561.24       −0.048
ss_cold   1     575.79       575.82       +0.027
ss_cold   2     41.50        41.51        +0.006
ss_cold   3     −492.33      −492.80      −0.474
ss_cold   4     −575.47      −575.80      −0.332
ss_cold   5     −41.50       −41.49       +0.004
ss_cold   6     493.11       492.82       −0.290
ff_hot    1     712.54       712.43       −0.103
ff_hot    2     35.01        34.97        −0.038
ff_hot    3     −642.72      −642.49      +0.232
ff_hot    4     −712.52      −712.33      +0.196
ff_hot    5     −34.91       −34.87       +0.042
ff_hot    6     642.54       642.60       +0.060
========= ===== ============ ============ ============

========= ================== ========= =================================
Corner    model_agreement    sndr_db   Row
========= ================== ========= =================================
tt        0.041 %            60.17     met
ss_cold   0.079 %            60.71     met
ff_hot    0.039 %            59.95     met (SNDR, a stretch row, missed)
========= ================== ========= =================================

The largest differences at tt and ff_hot, about 0.2 mV, are in the second
conversion after a step from rest, which still carries the servo's reply to
the output common-mode change; the model has no memory between conversions.
At ss_cold the ring amplifier comes to rest anywhere in its dead zone, so the
held value depends on the conversions before it as well as on the point.
Probed at the end of phase 2 at −FS in the first arrangement, the amplifier
rested with −0.06 mV at its input at code 100000 and −0.22 mV at code
100001, and bit 0 moved the held output by 28.48 mV at −FS, 27.62 mV at rest
and 27.53 mV at +FS against the array's 27.67 mV. The −FS point at 100001
read −492.07 mV straight after its lead-in in the first arrangement (0.735 mV from
the model, a miss) and −492.33 mV after +FS and rest in one run (0.474 mV).
The figure at ss_cold therefore depends on the order of the points by about
0.26 mV, more than a tenth of the limit. The INL row, which misses at
ss_cold, lists the same dead-zone residual among its causes.

Cost
----

Core time (user plus system from ``/usr/bin/time``) of one
``signoff sim signoff/lomrin.toml model --corner CORNER`` run, on a machine
shared with other simulations:

========= ================= ============
Corner    First arrangement One run
========= ================= ============
tt        686 s             479 s
ss_cold   720 s             464 s
ff_hot    690 s             431 s
========= ================= ============

The whole-circuit deck takes about 17 s a clock cycle, over nine tenths of
the bench. The capacitor deck takes about 20 s, the noise deck 20 s, the
comparator deck 8 s and the model's points and sine 6 s. The bench is still
about twice the 4 core-minutes that a bench rerun by a planted fault at
every corner may take, which is listed in ``signoff/pending``. The six points
of the reference alone (12 cycles) take about 200 s before any lead-in.
