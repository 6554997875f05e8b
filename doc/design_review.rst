Design review
=============

The plan was reviewed before design work by working concrete cases through it
by hand. Each fault below was found that way, and the plan was changed before
any circuit was drawn. The last column names the bench of the signoff
configuration (``signoff/lomrin.toml``) that exercises the case. A row whose
bench does not meet its limit yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The MIM's edge term moves with the corner. A 7.5 fF array unit falls
       19.5 % at cap low while Cf falls 11.7 %, so the array reaches only
       ±761 fF and a +0.8 pF baseline leaves 5.6 % FS at ff_hot.
     - serious
     - 8.5 fF units (1.91 µm square) reach ±867 fF at cap low. One code moves
       the output by 20.5 to 27.7 mV across corners.
     - residual at −0.8, 0 and +0.8 pF, every corner
   * - 2
     - The summing nodes are no common-mode virtual ground. Sensor spread and
       Cref corners lift them by up to about 110 mV in phase 2, and each
       sensor capacitor then sees less than 0.9 V, a gain error of up to 12 %.
     - serious
     - Summing nodes reset to VCM in phase 1, offset stored on CC, and the
       common-mode servo holds them within 1.8 mV of VCM at the end of
       phase 2.
     - gain_error and inl at rest values of 1.6 and 2.4 pF, every corner;
       startup includes the servo
   * - 3
     - Auto-zero runs the amplifier at a feedback factor of 1 on about 5 pF,
       2.3 times harder to stabilise than phase 2. Sizing the stages for it
       would take the supply to about 341 µA.
     - serious
     - CLA of about 6 pF switched onto each output in phase 1 only.
     - stability at 0 and 70 C with 1.6 pF, every corner, and 4 mismatch
       samples
   * - 4
     - The noise budget left out the amplifier noise frozen at the end of
       auto-zero and used the nominal Cf. At ff_hot and 70 C it came to 375 to
       420 µV against 400 µV.
     - serious
     - CLA narrows the phase-1 noise band, the first stage carries 120 µA,
       and the noise bench takes the frozen term at cap low.
     - noise at 70 C, every corner
   * - 5
     - In power-down the logic would still be clocked, drawing about 1 µA at
       1.98 V, the whole power-down limit, which d_cosim would never show.
     - serious
     - A transistor clock gate with PD ahead of the phase generator and the
       logic.
     - powerdown at 70 C with CLK running, every corner
   * - 6
     - CI time: residual samples at every corner and baseline plus linearity
       as 17 runs came to about 225 core-minutes.
     - serious
     - Mismatch rows at tt on the two edge baselines only, linearity as one
       run a corner stepping the sensor, faults on short rows, at most 5
       core-minutes for a whole-circuit run.
     - the timed runs in ``doc/timing.rst``; a whole-circuit run still takes
       about 6 core-minutes
   * - 7
     - Power-down between the comparator strobe and the bit decision loses
       the latch and the held sample, so a wrong MSB is kept and the residual
       ends near 52 % FS.
     - moderate
     - PD pulls DONE low. After PD the sequencer waits 16 cycles, then
       resumes if calibration had finished and restarts it if not.
     - logic testbench with PD raised in each cycle of a bit
   * - 8
     - At each phase edge Cref steps in 0.3 ns while the sensor charge lags
       through its 1 kΩ leads, putting about 0.34 V on the summing nodes for a
       few nanoseconds, against an input window of 0.70 to 0.82 V at ss and
       1.62 V.
     - moderate
     - Excitation edges ramped over about 15 ns, and the amplifier's input
       common mode set behind CC by its replica.
     - settle and stability at ss_cold with 1 kΩ leads
   * - 9
     - A 1.2 V step of the amplifier alone would drive its outputs to 0.3 and
       1.5 V, outside operation, because auto-zero returns it to zero each
       cycle.
     - minor
     - The settle bench alternates −FS and +FS conversions with the hold
       tracking and measures at OUTP and OUTN.
     - settle
   * - 10
     - A start-up wait of 8 cycles equalled the 4000 ns start-up limit, so the
       MSB trial could start with the bias still moving, and the search has no
       redundancy.
     - moderate
     - The sequencer waits 16 cycles, and DONE rises at cycle 29.
     - startup, calibration_cycles
   * - 11
     - The held sample lives only on the ADC's own 1 pF. An ADC that closes
       its sampling switch early, or stays disconnected until DONE, leaves the
       hold and the comparator on parasitics alone, with injection and
       kickback several times those of the benches.
     - moderate
     - The port table requires the ADC's 1 pF on OUTP and OUTN from reset
       release onward, throughout CLK low, and undisturbed during
       calibration until the comparator has decided. Every bench keeps it
       connected.
     - every bench (ADC load on both outputs)
   * - 12
     - Settling taken at the nominal 2 pF misses the slowest case. With both
       rest values at 2.4 pF the summing-node load rises from about 6.1 to
       6.5 pF and the loop bandwidth falls by about 6 %.
     - moderate
     - The settle bench runs both rest values at 2.4 pF and at 1.6 pF and
       reports the slower.
     - settle, every corner

Common-mode servo with one cycle of delay
----------------------------------------

The change of the servo's follower-gate timing (tracking in phase 1 instead
of a phase-2 sample) was reviewed in the same way before it was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The integrator output enters phase 1 at its auto-zero level (VCM plus
       offset) and kicks ctl by up to 0.33 V at 1.6 pF. A follower gate that
       tracks ctl from the start of phase 1 lets VTRIM take most of the kick,
       and its 4 µA sink cannot remove it before phase 1 ends, so the loop
       gain falls back to 0.12 to 0.18.
     - serious
     - The follower-gate switch closes about 90 ns into phase 1, from a delay
       inside cmservo, and the Cref plates recharge from the held gate.
     - linearity at 1.6 pF, startup, every corner
   * - 2
     - No preset acts during a supply ramp with PD low. The integrator output
       rises with the supply and VTRIM starts near 1.5 V, so the ramp half of
       the start-up takes 5 to 6.5 µs.
     - moderate
     - A bias-ready hold of the reset switches was tried and made the start
       worse. It was removed, and the ramp half still misses.
     - startup, every corner
   * - 3
     - The supply note left out the third integrator tail unit.
     - minor
     - The servo draws 1 µA more continuously and 3 µA more in phase 1.
     - supply at tt

Faults found in the first whole circuit
---------------------------------------

The first whole circuit was run with inner nodes saved in copies of its
benches, and the block testbenches were run at the crossings of the
specification's ranges (``make crossed``). The faults below were found that
way.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Linearity at ff_hot with 1.6 pF. The output common mode starts phase 2
       at 1.51 V and VTRIM at 1.27 V, and both drift through the whole
       record. The summing-node common mode moves by 13 mV across the sweep
       and bows the INL to 0.85 % of full scale.
     - serious
     - The servo acts in the next cycle with a gain of 0.45 to 0.75, and
       the summing-node common mode then stays within 0.44 mV across the
       sweep at ff_hot, with the INL there at 0.008 % of full scale. The
       summing nodes still sit 0.8 to 2.3 mV above VCM, which holds the gain
       error at ff_hot near 0.35 %. Still open.
     - linearity inl and gain_error, every corner; startup
   * - 2
     - Linearity at tt with 2.4 pF at ngspice's default tolerance. Single
       held samples sit up to 0.5 mV off their neighbours, more than the INL
       limit.
     - moderate
     - The linearity bench runs at reltol 1e-4. Each judged bench was run
       again with half its tolerance (``make tolerance``).
     - ``doc/tolerance.rst``, outside CI
   * - 3
     - Settling at ss_cold. The output comes within 2 to 4.5 mV in 80 ns and
       then creeps, because the amplifier enters its dead zone with a large
       error and removes it in weak inversion, with the first-stage common
       mode recovering over about 60 ns.
     - serious
     - A saturated NMOS tail with RB of 20 µm and 0.5/1.5 triode devices gave
       163 ns on the schematic but 214 ns extracted in the whole circuit, and
       was not kept. The extracted wiring of the second-stage nodes sets the
       tail (186 ns at ss_cold with the first-cut sizes). Still open.
     - settle, ringamp_settling, every corner
   * - 4
     - Noise at ff_hot and 70 C. The auto-zero and CLA switch noise frozen
       on the 1 pF CC, times a noise gain of about 6, is 60 % of the frozen
       power, and the phase-2 term was not computed.
     - serious
     - CC of 4 pF, and the phase-2 term from a .noise of the phase-2
       network: 474 to 529 µV. Storing the offset on the whole summing-node
       capacitance would remove most of the rest and needs its own review.
       Still open.
     - noise at 70 C, every corner
   * - 5
     - Ring amplifier testbench at ff with res and cap high, 1.98 V and
       70 C: settling 165 ns and ripple 0.66 mV with the first-cut
       amplifier, where the locked corners passed.
     - moderate
     - The present amplifier misses there by little (150.2 ns, 0.614 mV)
       and at ss with res and cap low (194.7 ns). Listed as open. The
       supply crossings and the other blocks work.
     - ``make crossed``, outside CI
   * - 6
     - A conversion that follows a full-scale jump (rest to −FS) carries the
       amplifier's output-dependent common-mode shift for one cycle, because
       the servo corrects it a cycle later. At ss_cold with 1.6 pF that
       conversion is 4 mV off, 0.67 % of full scale.
     - moderate
     - None yet. The linearity bench sweeps from −FS upward, one unit a
       cycle, so its INL is the static transfer. A servo that is fast after
       start-up and slow afterwards would remove the shift and needs its own
       review.
     - not covered by a bench row
   * - 7
     - The plan gives one code as 20.5 mV at cap low, which holds only for a
       1.2 pF Cf. With Cf at its cap-low value (1.06 pF) the same charge
       step is about 23.3 mV, and a model run with 20.5 mV on a 1.06 pF Cf
       cannot reach ±0.8 pF (4.3 and 6.7 % of full scale left).
     - minor
     - The circuit itself reaches ±0.8 pF at every corner: the model bench
       measures 23.28 mV a code on 1.059 pF at ff_hot and 27.67 mV on
       1.348 pF at ss_cold. The sequencer's typed-in cap-low parameter sets
       pair 20.5 mV with 1.2 pF, as their first lines say.
     - residual at ±0.8 pF, every corner; model bench parameters
   * - 8
     - The datasheet hid that a code moves 34 fF of sensor difference, not
       25 fF, and put the strobe 9 to 14 ns after CLK fell; at ff_hot CKC
       rose at 7.5 ns, phases testbench loads.
     - minor
     - Corrected.
     - none

Ring amplifier over corners
---------------------------

The plan for the ring amplifier's accuracy at ss_cold and ff_hot was read by
a fresh reviewer against the netlists, the design notes and short runs of
the ring amplifier's testbench at the locked corners, before any change was
made. The last column names the record that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A diagnosis made with the kit's ``ss`` and ``ff`` sections alone,
       which carry typical resistors and capacitors. At the locked corners
       the ss_cold miss of the ring amplifier's own bench (203 ns) appears
       only with the extraction (93 ns on the schematic).
     - serious
     - The ss_cold settling is treated as a wiring budget of the
       second-stage nodes, measured on the schematic (4 fF a node) and met
       by the redrawn core. ``make ringamp-corners`` and
       ``make wiring-budget`` load each corner's whole model set.
     - ringamp_settling, every corner; ``doc/wiring_budget.rst``
   * - 2
     - First-stage loads raised tenfold for gain make ss_cold ring by 47 mV
       in phase 1 and 35 mV in phase 2.
     - serious
     - Each candidate was judged by the ripple in both phases at ss_cold and
       at ff_hot with 0 C. Current limits on the second stages with 6.5 kΩ
       loads raised the gain at ff to 11300 to 20100 without ringing, but
       that core was not kept (next table). The first-cut 3 kΩ loads stay.
     - stability at 0 and 70 C, every corner; ``doc/ringamp_corners.rst``
   * - 3
     - At ss_cold the amplifier's input at the end of phase 1 keeps about
       ±40 µV of the previous conversion, of the order of the INL limit at
       the output.
     - serious
     - A switch pair across the summing nodes in phase 1 removes the part
       set by the summing-node reset (127 to 7.6 µV at ss_cold on the
       schematic). The kept core still leaves 85 µV at ss_cold on the
       extraction, and the INL at ss_cold misses (0.142 % of full scale).
     - ``doc/ringamp_corners_extracted.rst``; inl, every corner
   * - 4
     - The CI parts add up to more than the measured CI time, and dropping
       the model bench would still leave CI over its budget.
     - serious
     - Not part of this change. The CI time stands in ``signoff/pending``
       and ``doc/timing.rst`` gives each run.
     - ``doc/timing.rst``
   * - 5
     - The start-up row needs the servo to settle from a supply ramp within
       four cycles, and it takes 2.0 to 3.5 µs from the preset alone.
     - serious
     - Not part of this change. The start-up row stands in
       ``signoff/pending``.
     - startup, every corner

Resized core and the summing-node switch
----------------------------------------

The resized ring amplifier core, the switch pair across the summing nodes in
phase 1 and the noise bench's new sensor term were reviewed before any of
them was simulated in the whole circuit. The reviewer ran the ring
amplifier's testbench on the schematic and on the extraction of the redrawn
layout at the corners of ``make ringamp-corners``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The resized core loses its gain and settling once extracted. At
       ss_cold the testbench gives a gain of 4563 and settling of 164.8 ns
       (17489 and 76 ns on the schematic), because 2 fF on each
       second-stage node already halves its gain at ss. No drawn row has got
       below 2 fF.
     - serious
     - A 2/0.5 and 0.67/0.5 last stage, a fourth current-limit unit and
       5/0.35 CLA switches brought the gain at ss_cold to 14310 on the
       extraction and the whole circuit's settling at ss_cold to 129 ns, but
       raised the noise estimate at ff_hot to 615 µV and the model
       agreement at ss_cold to 0.127 % of full scale (limit 0.1 %, a row
       already met). The resized core is not kept, and the first-cut core
       stays with the redrawn layout. A bias that holds the last stage's
       current over corners is the fix not yet built.
     - settling, inl, noise and model_agreement, every corner
   * - 2
     - With the resized core extracted, the switch across the summing nodes
       makes phase 1 ring at ff_hot (3.62 mV, 12 ns period), because the
       last stage sits at a static 1.19 µA and no dead zone ends the ring.
     - serious
     - The kept first-cut core carries about 200 nA in its last stage at
       ff_hot and does not ring with the switch. The stability row holds at
       every corner (0.47 mV at ff_hot and 0 C, whole circuit).
     - stability at 0 and 70 C, every corner; stability_mismatch
   * - 3
     - Even with the switch the end-of-phase-1 memory at ss with res and cap
       low is 53 µV on the extraction, which reaches the output as about
       0.3 mV, the whole INL limit.
     - serious
     - Not fixed. The kept core's testbench leaves 85 µV at ss_cold and
       228 µV at ss with res and cap low on the extraction. In the whole
       circuit the end-of-phase-1 input varies by about 35 µV over the INL
       sweep at ss_cold, and the INL there is 0.142 % (0.34 % before).
     - inl at ss_cold; ``doc/ringamp_corners_extracted.rst``
   * - 4
     - The sensor term of the noise bench is right, but the estimate still
       misses its limit (about 432 µV against 400 at ff_hot), and the
       figures were taken on an earlier core.
     - moderate
     - None to the method. The kept core gives 433 µV at ff_hot, 421 µV at
       tt and 400.0 µV at ss_cold, and the noise row stays open.
     - noise at 70 C, every corner
