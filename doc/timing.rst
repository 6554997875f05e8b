Simulation time
===============

CI must finish within 120 minutes on a machine that may have only two cores,
so the whole of ``.ci/run`` must stay within 150 core-minutes (user plus
system time), or 31 reference runs on the machine at hand, and a
whole-circuit run with the logic within 5 core-minutes.

Whole of CI
-----------

The whole of ``.ci/run`` was timed with ``/usr/bin/time`` on clean clones,
with an empty HOME, on this 8-core machine.

.. list-table::
   :header-rows: 1

   * - Commit
     - Core time (user plus system)
     - Wall time, 8 cores
     - Note
   * - 50dc519
     - 180 core-minutes
     - 28 minutes
     - calibrate at a 5 ns maximum step; tolerance runs shared the machine
   * - 3d6738f
     - 157 core-minutes
     - 23 minutes
     - calibrate at 10 ns; over the 150 core-minute budget, listed in
       ``signoff/pending``
   * - df85daf
     - 238 core-minutes
     - 50 minutes
     - the model bench, the flow and the gate-level power-down bench added,
       stability at reltol 2e-4; three model bench runs of a make target
       shared the machine; over the budget, listed in ``signoff/pending``
   * - 93930f4
     - 214 core-minutes
     - 41 minutes
     - documents only since df85daf, the same figures; the machine was
       otherwise idle for most of the run
   * - b572542
     - 198 core-minutes
     - 48 minutes
     - the same benches; other simulations shared the machine
   * - 47db168
     - 285 core-minutes
     - 51 minutes
     - calibrate at ``xtrtol=3``, the comparator_decisions row (12 runs)
       and the co-simulated reset in the logic bench added; the machine was
       otherwise idle; over the budget, listed in ``signoff/pending``
   * - 8c3bef8
     - 290 core-minutes
     - 50 minutes
     - the same benches, the held-start co-simulation run beside its
       image; the machine was otherwise idle; over the budget
   * - bad3bdf
     - 148 core-minutes
     - 26 minutes
     - the redrawn ring amplifier, the summing-node switch and the
       corrected noise probe; the machine was otherwise idle; 54 reference
       runs (below)
   * - c4d0475
     - 190 core-minutes
     - 32 minutes
     - documents only since bad3bdf, the same values; the machine was
       otherwise idle; 73 reference runs (below)
   * - 901bda6
     - 174 core-minutes
     - 29 minutes
     - the corner scripts share the kit's model folder, a testbench and
       noise-bench comment and naming; the same values; the machine was
       otherwise idle; 69 reference runs (below)
   * - cab3f27
     - 205 core-minutes
     - 34 minutes
     - documents only since 901bda6 (datasheet and design review), the
       same values; the machine was otherwise idle; 69 reference runs
       (below)

In the run on 47db168 the 17 calibrate runs took 251 to 349 s each (about
80 core-minutes, against about 60 at ``xtrtol=7``), the 12 runs of the
comparator_decisions row 67 to 88 s each (about 16 core-minutes), the 6
linearity runs 504 to 621 s, the 10 stability runs of the rows 139 to 160 s
and the 3 settle runs 222 to 281 s, read from the run folders' times. On
two cores its 285 core-minutes would take about two and a half hours, over
the 120 minutes that CI allows. The calibrate tolerance and the new row
account for about 36 of the 87 core-minutes more than on b572542, and the
rest of the rise is not traced. The calibrate tolerance cannot return to
``xtrtol=7``, which decided held samples wrongly at ss_cold (design notes),
so the model bench, its planted fault and the linearity runs are the places
to shorten.

The run on 8c3bef8, in a clone under ``/tmp``, gave the same values. Read
from its run folders, the 17 calibrate runs took 84 core-minutes (239 to
368 s each), the 6 linearity runs 56 (460 to 597 s), the 10 stability runs
28, the 3 model bench runs 28 and the 3 runs of its planted fault 23, the
12 comparator_decisions runs 19, the 6 stability runs of the planted CLA
fault 15, settle 11 and startup 9, and the rest (power-down, flow, logic,
supply, noise, layout and tests) about 20. Every calibrate and linearity run
exceeds the 5 core-minutes of a whole-circuit run, and this stands with the
CI time in ``signoff/pending``.

The run on df85daf holds 17 calibrate runs of about 3.5 core-minutes, 6
linearity runs of about 10, 16 stability runs of about 3 (10 for the rows
and 6 for the planted CLA fault, which is aimed at the stability row), 6
model bench runs of about 8 (3 for the row and 3 for its planted fault), 3
settle runs of about 5, and the flow with about 4. On two cores the 214
core-minutes of the run on 93930f4 would take close to two hours, at the
limit of what CI allows, so the model bench and the stability runs are the
first to shorten.

A core-minute differs by up to two between machines, so each CI figure is
also given against a reference run made on the same machine: ``signoff sim
signoff/lomrin.toml calibrate --corner tt --at baseline=0.8p --samples 0 -j 1``
on commit 389e6b7. On the machine of the run on bad3bdf the reference run took
165 core-seconds with the machine otherwise idle (153 s earlier the same day
with other simulations sharing it), so that CI took about 54 reference runs
against a budget of 31. The run on c4d0475, with the same benches and
values, took 190 core-minutes, and the reference run right after it 156
core-seconds, about 73 reference runs. The run on 901bda6 took 174
core-minutes, and the reference run right after it 152 core-seconds, about
69 reference runs. The run on cab3f27 (``bash .ci/run``
in a fresh clone, timed with ``/usr/bin/time``) took 205 core-minutes, and
the reference run right after it 178 core-seconds, about 69 reference runs.
An earlier run of the same values on the same machine, on 000ea6f with HOME
unset and timed by the shell, took 233 core-minutes, and its reference run 256
core-seconds, about 55 reference runs. Two runs of one design on one idle
machine thus differed by about a third, more than the 10 % by which a change
may grow CI, so a growth is judged on runs made back to back. The whole run of the same design in the work tree on
5b7c0d5, which shared the machine with other simulations, took 150
core-minutes and 30 minutes for the two configurations alone. The single
runs of the CI on bad3bdf were not read from its run folders. The CI time
stands in ``signoff/pending``.

Single runs
-----------

Each run below was timed with ``/usr/bin/time`` around ``signoff sim`` (user
plus system time), on a machine shared with other simulations. ``make
timing`` was not run for this table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner and conditions
     - Simulated
     - Netlist
     - Core time
   * - calibrate, ``xtrtol=3``
     - tt, +0.8 pF
     - 16.3 µs
     - schematic
     - 241 s
   * - calibrate, ``xtrtol=7`` (as set)
     - tt, +0.8 pF
     - 16.3 µs
     - schematic
     - 145 s
   * - calibrate, ``xtrtol=7``
     - ff_hot, +0.8 pF
     - 16.3 µs
     - ring amplifier extracted
     - 224 s
   * - linearity, default reltol, sparse solver
     - tt, 2.4 pF
     - 18.75 µs
     - schematic
     - 296 s
   * - linearity, reltol 1e-4, sparse solver
     - tt, 2.4 pF
     - 18.75 µs
     - schematic
     - 760 s
   * - linearity, reltol 1e-4, KLU
     - tt, 2.4 pF
     - 18.75 µs
     - schematic
     - 565 s
   * - linearity, reltol 1e-4, KLU (as set)
     - ff_hot, 1.6 pF
     - 14.75 µs
     - ring amplifier extracted
     - 597 s
   * - linearity, as set
     - ss_cold, 1.6 pF
     - 14.75 µs
     - ring amplifier extracted
     - 666 s
   * - settle, as set
     - ss_cold, both rest values
     - 2 × 8 µs
     - ring amplifier extracted
     - 362 s
   * - stability, sparse solver
     - tt, 27 C
     - 10 µs
     - schematic
     - 184 s
   * - stability, KLU
     - tt, 27 C
     - 10 µs
     - schematic
     - 156 s
   * - stability, as set
     - ff_hot, 0 C
     - 6 µs
     - ring amplifier extracted
     - 121 s
   * - startup, as set
     - ff_hot
     - 15 µs
     - schematic
     - 129 s
   * - ``signoff run signoff/ringamp.toml``
     - three corners, DRC, LVS, extraction and the layout fault
     - 3 × 2 × 5 µs
     - ring amplifier extracted
     - 385 s
   * - model, first arrangement (two whole-circuit runs)
     - tt, ss_cold, ff_hot
     - 7.25 and 10.25 µs whole circuit, block runs
     - ring amplifier extracted
     - 686, 720 and 690 s
   * - model, as set (one whole-circuit run)
     - tt, ss_cold, ff_hot
     - 13.25 µs whole circuit, block runs
     - ring amplifier extracted
     - 479, 464 and 431 s
   * - stability, reltol 2e-4 (as set)
     - ff_hot, 0 C
     - 5 µs
     - ring amplifier extracted
     - 170 s
   * - settle, 8 cycles at rest (as set)
     - ss_cold, both rest values
     - 2 × 6 µs
     - ring amplifier extracted
     - 274 s
   * - powerdown, gate-level sequencer (as set)
     - tt, ss_cold, ff_hot at 70 C
     - 4 µs
     - ring amplifier extracted, sequencer as kit cells
     - 90, 95 and 99 s
   * - flow
     - no corner
     - OpenROAD flow of the sequencer and its timing
     - routed gates
     - 235 s
   * - calibrate, ``xtrtol=3`` (as set), three runs sharing the machine
     - tt, ss_cold and ff_hot, +0.8 pF
     - 16.3 µs
     - ring amplifier extracted
     - 323, 330 and 328 s
   * - calibrate, ``xtrtol=7``, copy of the deck with the comparator saved
     - ss_cold, +0.8 pF, mismatch sample 2, plain ngspice
     - 16.3 µs
     - ring amplifier extracted
     - 142 s
   * - calibrate, ``xtrtol=3``, the same copy
     - ss_cold, +0.8 pF, mismatch sample 2, plain ngspice
     - 16.3 µs
     - ring amplifier extracted
     - 254 s
   * - decisions, ``chgtol=1e-16``, KLU, nominal
     - tt, ss_cold, ff_hot
     - 17.05 µs
     - schematic (phases, hold, comparator)
     - 74, 85 and 115 s
   * - decisions, ``chgtol=1e-16``, sparse solver (as set), four samples
     - tt, ss_cold, ff_hot
     - 4 × 17.05 µs
     - schematic (phases, hold, comparator)
     - 392, 292 and 371 s
   * - calibrate, sparse solver in place of KLU
     - tt, +0.8 pF
     - 16.3 µs
     - ring amplifier extracted
     - 463 s, against 336 s with KLU
   * - logic, Icarus benches and the co-simulated reset at tt
     - no corner
     - 8.5 µs co-simulation
     - phases and comparator schematic
     - 161 s

The model bench runs at every corner for its row and again for its planted
fault, so it adds about 45 core-minutes to CI against a budget of 4
core-minutes a corner (listed in ``signoff/pending``). Its whole-circuit run
takes over nine tenths of it.

The extracted runs at ff_hot and ss_cold were made with the ring amplifier
sized with saturated NMOS tails, which has the same device count as the
netlist that is kept. KLU is set in the long benches except the noise bench,
because ngspice's .noise fails with it.
