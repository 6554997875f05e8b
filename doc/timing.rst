Simulation time
===============

A whole-circuit run with the logic must take at most 5 minutes of one core.
The runs below were timed at tt with ``/usr/bin/time`` around ``signoff sim``
(user plus system time), on a machine shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Core time
     - Note
   * - calibrate, +0.8 pF
     - 16.3 µs
     - 362 s
     - ``make timing``; over the 5-minute budget, listed in ``signoff/pending``
   * - calibrate, +0.8 pF, before ``xtrtol=3``
     - 17.3 µs
     - 776 s
     - ngspice at trtol 1, which it sets for any XSPICE device
   * - stability, six runs
     - 10 µs each
     - 1279 s in all
     - about 213 s a run

The other benches (linearity, settle, noise, supply, powerdown, startup, logic)
were not timed one by one. ``make timing`` runs each bench once at tt and
prints its core time.

The whole ``.ci/run`` took 29 to 36 minutes of wall time on 8 cores. In the
last run its specification rows took 1272 s, with the planted faults run
alongside.
