Design notes
============

Each failure met while designing the first cut is listed with its cause and
fix. Figures come from the block testbenches in ``tb/`` on the schematic,
unless a note names another run.

Ring amplifier, auto-zero and bias
----------------------------------

Ringing at full first-stage gain
   With the first-stage outputs unloaded the loop rang at about ±0.4 V and
   170 MHz at tt and ss. Gain times loop delay times slew was too high for
   this process. A 6 kΩ differential load on the first stage and a last stage
   four times smaller fixed it.

CLA left floating at 1.62 V
   A standard 4/0.15 switch pair does not pass 0.75 V at ss and 1.62 V, so the
   stabilising load was cut off and phase 1 rang. The CLA switches are now
   10/0.35 low-threshold devices.

Auto-zero T-switch too slow at ss and 0 C
   A 4 µm switch in series with the 1 pF CC added about 2.4 ns of delay to the
   phase-1 loop, which rang. The switch was widened to 12/0.35.

Cf output switch off at a high output
   A standard switch stops conducting at an output of 1.2 V on a 1.62 V
   supply, adding a pole inside the loop. It is now a 10/0.35 low-threshold
   pair.

Dead-zone spread over corners
   The second-stage current moves about six times over corners (5.5 to
   32 µA). With a 37 kΩ RB the ff dead zone gave −11 % gain and ripple while ss
   still rang. RB of 22 µm of 0.35 µm poly balances the two: 20 µm settled in
   150 ns at ss_cold and 24 µm in 145 ns at ff_hot.

Common-mode oscillation in phase 2 at ss
   The first stage had no common-mode load and rang by 40 mV. A centre-tapped
   load driven by a full-size copy of one second stage fixed it. Tapping the
   first-stage replica instead moved the input common mode to 0.97 V at ss,
   because the second-stage trip point (0.71 V) differs from the replica's
   (0.744 V), and a half-size copy let the ringing return.

Power-down leakage into VCM
   With the outputs parked at VDD, 1.7 µA leaked into VCM through the open
   low-threshold switches at 70 C. A standard-threshold gate in series with
   RB now turns both output devices off, so the outputs float, and the PD
   inverters use L = 0.5. The block then draws 0.11 µA.

Weak switched-capacitor CMFB
   With one steered tail unit the phase-2 output common mode sat at 0.946 V.
   Two of eight units with 0.2 pF sense capacitors give 0.929 V. Three units
   slowed settling at ss to 166 ns.

Saturated tail tried and not kept
   The 6/1 NMOS tail units sit in triode with 0.13 V across them, so the
   first stage follows its input common mode, and in phase 2 the output
   common mode takes up the summing-node charge through Cf (220 mV high at
   ff_hot and 0 C with the first-cut servo). Saturated 3/2 NMOS units with
   16/1 PMOS units, RB of 20 µm and 0.5/1.5 triode devices held the phase-2
   output common mode within 1 to 4 mV of VCM and gave 163 ns at ss_cold in
   the schematic settle bench. In the whole circuit with the extracted
   layout and the one-cycle servo the same amplifier settled in 214 ns at
   ss_cold (186 ns with the first-cut sizes), its ripple at tt rose to
   1.03 to 1.14 mV over the mismatch samples (0.21 to 0.47 mV), and the INL
   at ss_cold with 1.6 pF was 0.46 % (0.18 %). With both tails saturated the
   auto-zero level is held only weakly and drifts through the end of
   phase 1. The first-cut sizes are kept. RB of 20 µm with 0.5/1.5 triode
   devices on the first-cut tails gave 194 ns at ss_cold and was not kept
   either.

More steered tail units oscillate at ss
   Steering four or eight tail units, or 0.3 pF sense capacitors, made the
   phase-2 common mode oscillate at ss by 31 to 92 mV in the block
   testbench, as did a triode CMFB weakened to 0.5/2 or 0.5/3.

High-threshold second stage
   The kit's pfet_01v8_hvt needs about 1.55 V of gate drive for 10 µA at ss
   and 1.62 V. The second-stage trip point fell to 0.37 V and the amplifier
   oscillated, so the second stage keeps its low-threshold PMOS. At ff_hot
   that device sits in triode, which caps the stage's gain near 18 and the
   amplifier's effective gain at about 74 dB.

Second stage in triode at ff_hot
   In the ring amplifier's testbench (``make ringamp-corners``, schematic)
   the first-cut amplifier reached an effective gain of only 2641 at ff_hot
   and 1665 at ff with res and cap high, against 8537 at tt. At ff the second
   stage drew 32 µA, and the drop across RB pushed its low-threshold PMOS
   into triode, which held that stage's gain at 18 to 22. In a resized core,
   three 8/1 PMOS units biased from IBIAS, the PMOS tail's own gate, fed the
   source of each second-stage PMOS and capped the stage's current near
   30 µA. The stage was twice as wide (3/1 and 8/0.5) for about 9 µA at
   ss_cold, RB was 15 µm, the replica of the second stage twice one stage
   with its own cap, and the first-stage loads 6.5 kΩ halves. The first,
   second and last stages then gave 8.0, 76 and 27 at tt, 7.5, 112 and 36 at
   ss_cold and 8.1, 90 and 27 at ff_hot, and the effective gain was 15300
   to 25500 at every condition of the testbench on the schematic. This core
   was not kept (see Resized core in the whole circuit).

Attempts on the gain over corners
   Standard-threshold second-stage PMOS of 3/1, 6/1 and 12/1 gave 12100 to
   26300 at ff, but the stage current fell to 1 to 2 µA at ss and tt and ss
   oscillated by 116 to 234 mV in phase 2. The 6 kΩ loads alone gave 12900 at
   tt but 3863 at ff_hot, with the second stage still in triode. Adding a
   20 µA cap raised ff_hot to 15410, but ss_cold rang for about 140 ns
   (208.6 ns, 0.57 mV) with the second-stage nodes going from rail to rail.
   A three-unit cap on the first-cut second stage no longer held at ff
   (6893). A 4.5 kΩ load did not damp the ringing at ss (210.6 ns). A
   doubled replica gave 160 ns at ss_cold, a shorter 0.75/0.5 second-stage
   PMOS 159 ns, RB of 18 or 27 µm 136 and 182 ns, and RB of 22 µm on the
   doubled stage left 1 to 3 nA in the last stage at ss (gain 3166). RB of
   11 µm with the caps gave 92.8 ns at ss_cold but 4008 of gain there. A
   full-size replica saved 21 µA but gave 129 ns at ss_cold and 180 ns at ss
   with res and cap low, and a 2 pF capacitor on v2rep did not help (the
   replica's drive matters, not the impedance of v2rep). Last stages of
   2/0.5 and 0.67/0.5 gave 148 ns. RB swept from 12 to 16 µm gave 85, 92,
   100, 84 and 111 ns at ss_cold with 4133, 8002, 15230, 21330 and 17000 of
   gain, and the first-stage load swept from 5.5 to 7.5 kΩ gave 136, 103.5,
   100.6, 103 and 103 ns at ss with res and cap low, with the gain falling
   to 5179 at 7.5 kΩ. RB of 15 µm and 6.5 kΩ were chosen. The settling at ss
   jumps by about 30 ns for small changes of RB or load, because the output
   stops ringing at a random point inside the dead zone.

Effective gain at ss read from the common mode
   At ss the testbench's effective gain with 4 fF added on each second-stage
   node fell to 3757, although the differential output stayed within
   0.05 mV over the last 100 ns. The output common mode fell by 1.4 to
   2.4 mV there, moved only by about 20 nA of NMOS current with the last
   PMOS off, and the two sides' feedback factors differ by about 0.03 with
   the sensor's sides 0.8 pF apart, which turns that drift into 50 to 200 µV
   at the amplifier's input.

Auto-zero memory from the summing-node reset
   In the ring amplifier's testbench at ss_cold the amplifier's input at the
   end of phase 1 kept ±63.7 µV of the previous conversion (127 µV apart
   after +FS and −FS conversions, 204 µV at ff with res and cap high). The
   sensor's charge lands on the summing nodes at the start of phase 1, and at
   ss and 1.62 V the reset switches let their difference decay with a time
   constant of about 50 ns. The amplifier, in its weak zone, followed it
   through CC too slowly to finish. A 4/0.35 and 8/0.35 switch pair across
   the summing nodes, driven like the reset switches, brought the memory to
   7.6 µV at ss_cold, 14.8 µV at ss with res and cap low and 61.6 µV at ff
   with res and cap high on the first-cut amplifier. It also resets the
   difference of the Cf far plates, which reached the output directly (10 µV
   before, 0.4 µV after). A 10/0.35 and 20/0.35 pair left 1.6 µV at ss_cold
   but 48 and 87 µV at the res/cap crossings, and slowed settling at ss with
   res and cap low to 162.7 ns.

Auto-zero memory from the amplifier's recovery
   On the first-cut amplifier the rest of the memory was its own recovery
   from the output swing. About 1 mV was left 40 to 60 ns into phase 1, and
   the weak-zone loop removed it with a time constant of 70 ns at ff with
   res and cap high and 150 ns at ss with res and cap low. Output equalisers
   and an RB bypass in early phase 1 removed it, but the common mode then
   reached its auto-zero level from above at the weak-zone NMOS current and
   drifted by 0.4 to 0.6 mV in the last 40 ns of phase 1 at ff. An RB bypass
   held through phase 1 failed at ss, where the thick-oxide last stage stays
   subthreshold even with RB shorted, and doubled the frozen noise at
   ff_hot (370 to 779 µV). None of these is kept. With the resized core the
   summing-node switch alone left at most 2.6 µV at every condition of the
   testbench on the schematic, because the higher gain finishes the
   recovery. With the kept first-cut core it leaves 7.6 µV at ss_cold,
   14.8 µV at ss with res and cap low and 61.6 µV at ff with res and cap
   high on the schematic, and 85, 228 and 89 µV on the extraction
   (``doc/ringamp_corners.rst``, ``doc/ringamp_corners_extracted.rst``).

Frozen noise and the sensor's series resistor
   The noise bench took the charge frozen on the sensor capacitor from the
   voltage between the plate and the summing node. The sensor reaches the
   summing node through its 1 kΩ series resistor, so the summing node's
   wideband switch noise above that resistor's corner (about 66 MHz) was
   counted on a capacitor that the resistor keeps it off. The frozen charge
   now takes the voltage across the capacitor itself, behind the resistor.
   Each series resistor then contributes about 100 µV, which matches
   √(kT·Cs)/Cf, and the sign was checked (the opposite sign reads 750 µV). On the schematic with the first-cut amplifier the
   frozen term fell from 483, 453 and 422 µV to 369, 352 and 329 µV at
   ff_hot, tt and ss_cold, and the estimate from 533, 508 and 478 µV to 432,
   420 and 398 µV. The earlier CC comparison and noise figures in these
   notes were made with the old probe.

Noise terms at each corner
   With the corrected probe the frozen term is the largest at every corner
   and reaches the output through a noise gain of about five. At ff_hot and
   70 C its parts are the auto-zero switches (240 µV: the amplifier-side
   halves of the T-switches 87 µV each, the CLA switches 86 µV each and the
   output-side halves 81 µV each), the amplifier (199 µV, almost all from
   the second-stage NMOS at 100 µV each, which the first stage's gain of
   about five does little to suppress), the sensor series resistors (107 µV
   each) and the Cref ramp resistors (78 µV each). The phase-2 term is about 202 µV and
   the hold's kT/C 97 µV. ff_hot is the worst corner because Cf is smallest
   at cap low (1.06 pF), which gives every frozen charge its largest gain to
   the output. The amplifier's share hardly moves across corners (199 to
   207 µV), so the last stage's current at ff_hot is not the cause.

Phase-1 ring at ff
   At ff the resized core's last stage idles at 0.25 to 1.2 µA and has no
   dead zone. In phase 1 the summing-node switch holds the far plates of CC
   together, so CLA behind its switch sets the damping, and the extracted
   amplifier rang with a 12 ns period at ff_hot (3.7 mV, 2147 µV left at the
   end of phase 1). The on-resistance of the CLA switch in series with CLA
   acts as a nulling resistor. With 5/0.35 switches in place of 10/0.35 the
   phase-1 ripple at ff_hot fell to 0.001 mV and the memory to 0.09 µV,
   and the memory stays under 1.5 µV at every condition of the ring
   amplifier's testbench (extracted). Switches of 20/0.35 rang by 32 mV.

Output common mode at ss in phase 2
   At 1.62 V the output common mode moves from its auto-zero level of
   0.746 V to VCM in every phase 2. With the 3/0.5 and 1/0.5 last stage it
   overshot to 0.92 V and rang with a period of about 40 ns at ss_cold
   (extracted), and each swing pushed the differential output out of the
   dead zone. A 2/0.5 and 0.67/0.5 last stage overshoots to 0.913 V and is
   steady by about 110 ns, and the extracted gain at ss_cold and at ss with
   res and cap low rose from 4626 and 3859 to 14310 and 19550. On the
   schematic ss_cold keeps only 3067 and ss with res and cap low settles in
   160 ns, because the output stops 0.77 mV from its final value inside the
   dead zone and creeps at about 6 nA. The ss figures still move with a few
   femtofarads on the second-stage nodes.

Fourth current-limit unit
   A fourth 8/1 unit on each second stage raises the drop across RB at tt
   and ff only, where the limit holds, so the last stage idles at 410 nA at
   ff_hot (1.19 µA with three units) and settles there in 57 ns (141 ns).
   The gain at ff falls to 11300 at ff_hot and 7432 at ff with 1.62 V, the
   second-stage PMOS being pushed towards triode again. The replica keeps
   six units, because eight raised the testbench's supply at tt to 248 µA.

Sizes tried on the extraction
   RB of 14 and 16 µm gave 154 and 175 ns at ss_cold. The 2/0.15 power-down
   gates in series with RB drop 0.25 V at ss_cold against 0.02 V at ff_hot,
   which widens the dead zone at ss and adds little at ff. Gates of 4/0.15
   dropped 0.03 V but settled ss_cold in 215 ns, and with RB of 20 µm in
   127 ns with 0.64 mV of ripple at ss with res and cap low. First-stage
   loads of 5.5 and 7.5 kΩ gave 162 and 192 ns at ss_cold. CC of 5 pF and
   CMFB sense capacitors of 7 or 12 µm did not help. A 4/0.5 and 1.33/0.5
   last stage rang by 52 mV in phase 1 at ss_cold, 2.5/0.5 and 0.84/0.5 gave
   113 ns, and 1.5/0.5 was slew-limited (175 ns at ss with res and cap low).
   Without the summing-node switch the end-of-phase-1 memory at ss_cold was
   42.8 µV against 1.2 µV with it.

Resized core in the whole circuit
   The resized core met every goal of its testbench on the schematic but not
   on the extraction of the redrawn layout, where its second-stage nodes
   carry 3.4 to 6.0 fF in total. At ss the gain fell to 4626 and 3859, and
   at ff_hot the switch across the summing nodes made phase 1 ring with a
   period of about 12 ns (3.7 mV), because the last stage sat at a static
   1.19 µA and no dead zone ended the ring. In the whole circuit with the
   ring amplifier extracted it gave, with and without the switch, settling
   of 168.4 and 162.4 ns at ss_cold, INL of 0.12 to 0.18 % and 0.15 to
   0.26 % at ss_cold and 0.33 and 0.023 % at ff_hot with 1.6 pF, and a noise
   estimate of 1310 and 1013 µV at ff_hot. With the last stage in class A at
   ff the auto-zero loop's bandwidth grows with the amplifier's gain, and
   the noise frozen on CC with it.

Resized core, second cut
   The sizes of the next notes (a 2/0.5 and 0.67/0.5 last stage, a fourth
   current-limit unit and 5/0.35 CLA switches) were run whole on commit
   4f42d06. Settling met its row at every corner (129 ns at ss_cold), the
   INL at ss_cold was 0.035 % with 2.4 pF and 0.154 % with 1.6 pF, and the
   gain error 0.201 % at ff_hot. The noise estimate rose to 615 µV at
   ff_hot (391 µV at tt), since the last stage still idles at 410 nA there,
   and the model agreement at ss_cold rose to 0.127 % of full scale against
   0.1 %, a row that had been met. The model bench's points at ss_cold then
   differed from the model by −0.76 to +0.49 mV with the sign of the jump
   before each point, because the output stops anywhere in a dead zone that
   is wide at ss and narrow at ff. That core was not kept.

First-cut core with the redrawn layout
   The first-cut sizes with the redrawn layout gave 185.2 ns at ss_cold,
   433 µV at ff_hot with the corrected noise probe, and INL of 0.156 and
   0.159 % at ss_cold (0.34 % with the earlier layout). With the switch
   across the summing nodes the INL at ss_cold fell to 0.104 and 0.142 %,
   every other figure stayed, and the rows met before are still met. This
   is the design that is kept. In the ring amplifier's testbench on the
   extraction it still rings by 7.3 mV in phase 2 at ss_cold and 33 mV at ss
   with res and cap low, with no servo and bench phases, while the
   whole-circuit stability row holds at ss_cold (0.34 mV).

Layout
------

MIM plates and short tracks
   Metal3 near the capacitor plates broke capm.11 and capm.2b, and lone via
   pads and one-pin tracks broke the minimum metal3 area. Plate connections
   now come down 2 µm below the plates onto 0.5 µm pads, and every track is
   at least 1 µm long.

Wiring of the second-stage nodes
   With every vertical metal4 trunk at one side of the cell the wiring came
   to 1.28 pF, and the extracted settling at tt was 216.6 ns against 132.6 ns
   on the schematic in the ring amplifier's own bench. Trunks now run over
   the rows near their pins and the input pairs face their tails (124 to
   129 ns at tt). At ss_cold the extracted settling stayed at 190 to 228 ns
   over six floorplans: the 7 to 10 fF of routing on each second-stage node
   (cpp, cpn, cnp, cnn, cbp, cbn), of which about 1.7 fF is the devices' own,
   sets the slow tail. Removing that wiring from the extracted netlist gave
   103 ns.

Capacitor row below other rows
   A resized test netlist put overflow rows above the capacitors, and the
   trunks crossed the capacitor metal4 and shorted vctl to VDD. The capacitor
   row is now always the top row.

Wiring budget of the second-stage nodes
   ``make wiring-budget`` adds one capacitor from each second-stage node to
   VSS in the ring amplifier's schematic and runs its own bench at ss_cold.
   With the first-cut sizes it settled in 93.0, 91.8, 93.2 and 96.3 ns with
   0, 2, 3 and 4 fF on each node, then 116.4, 167.7 and 190.0 ns with 5, 6
   and 8 fF (``doc/wiring_budget.rst``). The tail lengthens abruptly past
   4 fF, because the output then rings once more before the last stage
   enters its dead zone and creeps the rest of the way. The redrawn core had
   to keep each node under 4 fF of wiring.

Second and last stages in one row
   The second stages, RB with its power-down transmission gates, the gate
   pull-ups and the last stages are placed in one row of mixed wells, the
   P half on the left mirrored by the N half on the right. The last-stage
   devices have their gate contact on top, so every second-stage node lies
   on one short metal3 track in the channel above the row, and no trunk of
   another net crosses its track or risers. A transistor's drain and source
   are exchanged where that shortens a track. The extracted wiring is 1.6 to
   2.6 fF on each node beyond the devices' own 1.6 to 2.5 fF, against 5.9 to
   7.8 fF before. With the first-cut sizes the ring amplifier's own bench
   then settled in 118.3 ns at ss_cold, 124.3 ns at tt and 133.9 ns at
   ff_hot extracted (203.3, 121.0 and 132.3 ns before), and 93.0, 125.8 and
   131.5 ns on the schematic. The row is wider than the rest of the core
   because RB lies lengthwise, which brings the cell to 112.8 by 240.5 µm
   (71.2 by 291.5 µm before).

Floorplans of the output row
   One output row at the bottom of the cell, aligned on the guard-ring
   bottoms, left 4.9 to 7.2 fF on the nodes, because short devices reached
   the channel above the tallest one with 6 to 9 µm risers. Aligned on the
   ring tops, with the nets of one channel sharing track levels, it gave
   4.2 to 7.0 fF and 138.3 ns at ss_cold. With drains and sources turned
   towards their nets and other trunks kept off the channel it gave 3.5 to
   5.4 fF and 125.9 ns, but the bottom position doubled the xp to xn
   coupling (19.0 against 9.8 fF) and the OP and ON trunk loads. The row now
   sits next to the first-stage load row, 2 µm from the thin-oxide devices
   across wells, which brought the xp to xn coupling back to 10.0 fF. A
   1.5 µm gap between thick- and thin-oxide nwells broke nwell.8.

Replica among the tail units
   The bias device xbias and the replica tail xreptp sit at the centre of
   the PMOS tail row and the replica xreptn at the centre of the NMOS tail
   row, so each mirror sees the same gradient as the units it sets. Each
   input pair block has its own tap ring tied to its rail.

Calibration array, excitation, common-mode servo and hold
---------------------------------------------------------

Rails shorted by net names
   ngspice ignores case, so internal nets named ``d5`` and ``trk`` were the
   ports D5 and TRK. The caldac rails were shorted (60 µA from VCM). Internal
   nets now have distinct names.

VTRIM collapsing under the Cref load
   A two-stage buffer with a Miller capacitor slewed at about 1 mV/ns, so
   VTRIM fell each time the 4 pF of Cref bottom plates connected. A native
   NMOS source follower replaced it.

Servo loop not converging
   The follower only sources, so it held the peak of the integrator's phase-1
   overshoot. Its gate is now sampled in phase 2 and held on 50 fF in phase 1.
   With a 200 fF integrating capacitor the loop gain is about 0.3 per cycle.

Servo integrator oscillating in its auto-zero phase
   With a 15 kΩ zero resistor the amplifier rang in unity gain. A 40 kΩ
   resistor moves the zero into the left half plane.

Servo offset of 3.4 mV at ss
   The minimum auto-zero switch did not settle in phase 2. It is now a
   0.84/0.84 low-threshold switch with half-size dummies.

Power-down leakage at ff and 70 C
   Logic PMOS devices at L = 0.15 leak about 32 nA/µm there (680 nA for the
   front end). Every logic PMOS is now at L = 0.35 (about 7 nA).

Hold gain error of 1 %
   10 and 16 µm hold switches with slow gate edges left a signal-dependent
   charge. 4 and 6 µm switches with 3 and 8 µm gate drivers bring it to
   0.05 % or less at tt.

Comparator, phases and sequencer
--------------------------------

Hysteresis of the output latch
   A NAND SR latch on the StrongARM outputs gave 2.5 mV of hysteresis, because
   its input capacitance follows the stored state. The outputs are now
   buffered by inverters and latched by a NOR pair on the inverted nodes.

Reset kick on the held sample
   CKC falls after the hold opens, and the reset kick moved the held output by
   28 mV. The comparator now resets itself once it has decided, and CK low
   only re-arms it.

Held sample drifting through a floating tail
   The tail crept up through the input pair after reset and moved the held
   sample by 0.4 mV. The tail is now precharged to VDD (3 µV).

Comparator offset
   With a 24/1 pair and a 2/0.3 latch the offset sigma was 1.2 to 1.4 mV. A
   36/1 pair and a 4/0.5 latch give 1.08 mV (20 samples, tt).

Phases leaking in power-down
   The parked phase generator drew 1.5 µA at ff_hot through PMOS devices at
   0.15 µm. Every PMOS is now 0.2 µm or longer (3.4 nA).

Gated clock parked in phase 2
   The NAND output of the clock gate was wired as the complement. It was
   swapped.

Code register never reset in co-simulation
   With mismatch sample 1 at ss_cold the internal clock started high at the
   operating point and first rose at 0.50 µs, after RST_N had risen at
   0.10 µs. The Icarus shim of d_cosim sets every input before any Verilog
   process waits, so a level held from time zero makes no edge. The sequence
   register still reset, because its reset is the derived ``rst_n & ~pd``,
   which Icarus evaluates after the processes wait. The code register and the
   calibrated flag never reset, CODE and HS read low until their first write
   and the unwritten bits then sat at VDD/2, and the MSB trial ran at code
   000000 with H off. Kit flip-flops reset on the level, so the part is not
   at fault. The co-simulated image now has a top, ``lomrin_ctrl_cosim``,
   outside synthesis, that passes the reset and power-down pins to the
   sequencer only from the nonblocking region of time zero, so a held level
   becomes an edge. Yosys gives the same netlist as before. Every bench with
   the logic also drops RST_N at 20 ns. The co-simulation testbench with the
   clock high and RST_N low from time zero counted 6 failed conditions
   before the change and counts none after it (logic_cosim_reset row), and
   sample 1 now starts its search at code 100000 with H high.

Co-simulation image not found under a path with capitals
   In a clone under ``mktemp -d`` the held-start case of the logic bench
   reported CODE5 and H low at release and DONE never rose. ngspice
   lowercases the image path of a d_cosim model: the log read
   ``/tmp/tmp.atlgg8cltm/.../lomrin_ctrl.vvp: Unable to open input file``
   and the co-simulator had no ports, so the logic outputs were never
   driven. A path without capitals passed, of any length tried (55 to 95
   characters). A first fix named the image relative to the project's root,
   which failed in signoff's fault runs, whose work folder is outside the
   copied project. The held-start deck now runs in the folder that holds its
   image and names it bare; its includes, whose case ngspice keeps, are named
   from the project's root. The log parser fails on an image that did not
   open and on a co-simulator without ports. The whole-circuit benches are
   not affected: signoff copies the image into each run folder under a
   lowercase name.

Whole circuit
-------------

Bench parameter named like a subcircuit
   The sensor subcircuit was named ``sensor``, like the parameter that sets
   its rest value, and ngspice reported the parameter as undefined. The
   subcircuit is now ``mems_sensor``.

Transient step limited by the print step
   ngspice limits the time step to the print step unless a maximum is given.
   At 0.2 ns the analog circuit took 68 s of analysis for 1 µs (5,214 time
   points). A 5 ns maximum step lets the truncation error set the step (481
   points and 9.7 s for the same microsecond).

Planted fault for the stability bench
   Slips in the ring amplifier itself did not move the stability figure past
   0.6 mV: RB ten times short (0.25 mV at tt, 0.22 mV at ss_cold), the
   first-stage load ten and a hundred times high (0.33 and 0.24 mV), the last
   stage four times wide (0.43 mV at ss_cold) and the last stage in thin-oxide
   low-threshold devices (0.41 mV at tt, 0.20 mV at ss_cold). The amplifier's
   phase-2 loop has enough margin without its dead zone. The planted fault is
   therefore the stabilising load CLA switched in the wrong phase, which rang
   by 1.75 mV at tt and 70 C at the default reltol. It was aimed at the
   mismatch samples of the stability bench at tt while the stability row
   itself missed at ff_hot. With the bench at reltol 2e-4 the fault reads
   0.31 and 0.57 mV at tt (0 and 70 C) and 0.34 to 0.48 mV over the four
   mismatch samples, under the limit, but 1.05 and 1.31 mV at ff_hot and
   0.28 mV at ss_cold. Since the stability row now holds at every corner,
   the fault is aimed at it and is caught at ff_hot.

Common-mode servo too weak in the whole circuit
   With the ring amplifier in place the summing nodes follow the amplifier's
   own input common mode behind CC, so most of the Cref charge that VTRIM adds
   moves the amplifier's output common mode instead. The loop gain falls to
   about 0.15 a cycle, and with the output common mode above about 1.15 V the
   summing nodes sit at −31 mV whatever VTRIM does, so the start-up row misses
   (8001 ns at tt) and the servo drifts through the linearity sweep. A version
   that auto-zeroes its integrator in phase 1, integrates in phase 2 and turns
   a 100 fF flying capacitor over onto the follower gate brought the summing
   nodes within 1.8 mV of VCM in at most 12 cycles at every corner and the INL
   at tt to 0.06 % of full scale. It also left VTRIM 0.2 to 0.45 V high in the
   first cycles, and at ff_hot the whole circuit then held its output near
   −53 mV through the start-up wait and calibrated to a residual of 115 % of
   full scale at +0.8 pF and 53 % at −0.8 pF. The phase-1 servo is kept until
   the start-up excursion of the faster one is removed.

Common-mode servo two cycles behind its sample
   The follower gate was sampled in phase 2 and held in phase 1, so an error
   sampled at the end of phase 2 reached the Cref charge two cycles later.
   With the summing nodes moving 0.22 V per volt of VTRIM at tt, the loop
   gain was 0.19 and the error fell by only 0.8 a cycle. At release the
   native follower also lifts VTRIM 0.22 V above the VCM preset, the output
   common mode rises above 1.15 V, and the summing nodes stick at −38 to
   −41 mV, where VTRIM moved 30 mV a cycle. The follower gate now tracks ctl
   in late phase 1 and the integrator is 65 fF, so an error acts in the next
   cycle with a gain of 0.45 to 0.75. The gate switch closes about 90 ns into
   phase 1 (100 fF discharged by 1 µA inside cmservo), because the
   integrator output enters phase 1 at its auto-zero level and kicks ctl by up
   to 0.3 V. Tracking from the start of phase 1 would let VTRIM keep that
   kick. Three 1 µA sinks on VTRIM in phase 1 let it follow a step down.

Common-mode servo settling high
   The integrator's auto-zero opened with phase 2, as the Cf output switches
   open and kick the summing nodes by about 15 mV, and the sense capacitors
   caught part of the kick. The auto-zero now opens at the early phase-2 edge
   with the hold, which moved the settled summing-node common mode from 1.75
   to 1.2 mV above VCM at tt. The rest of the offset (1.2 to 1.5 mV) is not
   traced yet. Note that the VCM node itself sits 0.2 to 0.5 mV above the
   source at the end of phase 1.

First sweep point after the rest position
   With the one-cycle servo the summing-node common mode stays within 0.4 mV
   across the sweep at ff_hot with 1.6 pF (2.0 to 2.4 mV above VCM), and the
   held steps are even, but the first conversion after the jump from the
   rest position to −FS still carries the ring amplifier's own
   output-dependent common-mode shift, which the servo removes only one cycle
   later. At ss_cold with 1.6 pF that conversion sits 2.9 mV lower in common
   mode than the rest and its held step is 4 mV larger, so the end-point INL
   is 0.63 % of full scale (0.30 % with the slow servo, whose shift spread
   over the sweep as a bow). A servo that is fast after start-up and slow in
   the background would remove both.

Bias-ready reset of the servo
   Holding the servo's reset switches until a bias-ready node (three 1 µA
   sinks against a long pull-up on 1 pF) asserted made the start from the
   supply ramp worse. It released before the ring amplifier had settled at
   ss_cold, and at tt the release kicked fol_g to 1.83 V. It was removed.

Switch noise frozen on CC
   At the end of auto-zero the ring amplifier sits in its dead zone, so its
   output no longer holds the input. The T-switch and CLA switch noise then
   rings through the series loop of CLA and CC and is frozen on CC, and the
   summing nodes carry it to the output with a gain of about 6. With 1 pF CC
   this was 60 % of the frozen power (683 µV of the 775 µV estimate at
   ff_hot). CC of 2, 4 and 8 pF gave frozen terms of 552, 479 and 440 µV. CC
   is 4 pF, which also brought the ripple at ff_hot and 0 C from 1.33 to
   0.70 mV and left the ss_cold settling at 202 ns.

No phase-2 operating point for the noise estimate
   With the clock low the summing nodes and the amplifier inputs have no DC
   path. 1 TΩ from each amplifier input to its own output did not help,
   because the open auto-zero switch leaks more than 1 nA at 70 C and the
   outputs railed. The noise bench ties each amplifier input to its own
   output through 1 GΩ (corner below 50 Hz) and the summing nodes to VCM
   through 1 TΩ. The clock-gate latch also has two DC solutions with CLK low,
   and at tt and ss_cold ngspice chose the stopped one, which parks the
   circuit in phase 1 (8 µV instead of about 200 µV). A 10 kΩ pull-down on
   the latch output in the bench picks the running state. A ``.nodeset`` on
   both latch nodes in place of the pull-down left the phase-2 term at 8 µV
   at tt, so the pull-down stays.

Transient tolerance cut by the co-simulation
   ngspice reduces trtol from 7 to 1 whenever an XSPICE device is present,
   which took a whole-circuit run with the logic to about 13 core-minutes at
   tt. The calibrate bench first set ``xtrtol=3`` (within 0.02 % of full
   scale of the trtol 1 run), then ``xtrtol=7``, which moved its figures by
   0.07 % of full scale at tt against a limit of 4 % and took 145 instead of
   241 core-seconds. That comparison was made at tt alone.

Calibration decisions lost to the time step
   At ss_cold with fixed-seed mismatch, ``xtrtol=7`` left residuals of 17.7,
   5.57, 1.31 and 1.09 % of full scale at −0.8 pF and 90.9, 91.2, 4.05 and
   3.74 % at +0.8 pF. In copies of the sample-2 decks with the comparator's
   nodes saved (plain ngspice, whose mismatch draw differs slightly from
   ``signoff sim``), single steps of up to 0.9 ns crossed the comparator's
   strobe, against 0.46 ns at ``xtrtol=3``. In the saved points its drains
   entered some strobes near 1.9 V and its tail near 0.2 V instead of both
   at VDD (1.62 V), the
   strobe node rose at phase-1 edges, and held samples of −19 and +8.8 mV
   were decided with the wrong sign. The same deck took different decisions
   when only its saved vectors or its stop time changed. With ``xtrtol=1``,
   or with a 0.1 ns step forced for 45 ns around every strobe, every decision of
   samples 1 and 2 at both baselines was right, the drains and tail sat at
   VDD before each strobe, and the residuals were 0.71 to 0.85 %.
   ``xtrtol=3`` gave 0.68 % on the same deck with the nodes resolved, and all
   ten ss_cold runs (nominal and four samples at ±0.8 pF, with the RST_N edge)
   calibrated within 1.22 %. ``xtrtol=5``, ``xmu=0.49`` and ``chgtol`` of
   1e-15 each left the drains away from VDD ahead of strobes, and Gear
   integration resolved them at 292 core-seconds against 254 for
   ``xtrtol=3``. The bench runs at ``xtrtol=3``, and ``make
   calibration-mismatch`` found every one of its 20 runs at ss_cold and
   ff_hot within 1.83 % (``doc/calibration_mismatch.rst``). The comparator
   decision bench, resolved as below, found no wrong decision at any corner
   or sample, so the comparator is unchanged. Note that the calibrate bench
   resolves the strobe only through the shorter steps of ``xtrtol=3``
   (0.46 ns at the most across it, where 0.7 ns failed in the decision
   bench), not through the charge tolerance that resolves it there.
   ``chgtol=1e-16`` cost 318 core-seconds on the sample-2 deck, about as
   much as ``xtrtol=3``, and was not run over the corners.

Comparator decisions stepped over
   The comparator decision bench at ngspice's default charge tolerance took
   single steps of 0.7 to 0.95 ns across the strobe. The drains overshot VDD
   in that step (1.87 V at 1.62 V) and the latch regenerated the wrong way,
   or the arm latch flipped with no decision at all. At ss_cold the four
   mismatch samples decided 6, 1, 3 and 6 held samples wrongly (±9.8 to
   ±20.1 mV and one of +100 mV), although every node had been cleared to its
   reset state before each strobe. The default charge tolerance hides the
   comparator's femtofarad nodes from the step control. With
   ``chgtol=1e-16`` the steps around every strobe are about 30 ps, every
   decision is right, and neither a 20 ps step around every strobe nor
   ``chgtol=1.25e-17`` changed a decision or moved a held value by more than
   0.03 mV. A 0.1 ns step forced from 5 to 30 ns after every falling edge
   also resolved the decisions, at nearly three times the cost.

Decision bench stalled in KLU
   With KLU, mismatch sample 2 took about 20 Newton iterations a time point
   through every trial cycle and ran five times longer than the other
   samples (about 400 core-seconds at tt). Over the first 1.05 µs at
   ss_cold KLU needed 44,645 iterations for 1,721 time points and the
   sparse solver 2,347 for 534, with the same decisions and held values
   within 0.04 mV. The bench uses the sparse solver, and four samples at
   each corner take 292 to 392 core-seconds.

Numerical error in the held samples
   At ngspice's default reltol of 1e-3 the linearity bench held single
   samples up to 0.5 mV off their neighbours at tt with 2.4 pF, more than
   the INL limit, and the INL read 0.084 %. reltol of 1e-4 and trtol of 1
   each gave a smooth bow and agreed within 30 µV (0.048 and 0.045 %), while
   Gear integration still left ±30 µV of scatter. The linearity bench runs at
   reltol 1e-4 with KLU (567 core-seconds for 18.75 µs at tt, against 760
   with the default sparse solver). At ss_cold with 2.4 pF, where the
   amplifier rests anywhere in its dead zone, reltol 2e-4 moved the INL from
   0.344 to 0.390 % and the gain error from 0.196 to 0.248 %, so 1e-4 is
   kept.

Tolerance of the judged benches
   ``make tolerance`` runs each judged bench at its worst corner as set and
   with half its reltol and maximum step (``doc/tolerance.rst``). Linearity
   at ff_hot with 1.6 pF moved by 0.0003 % of full scale in INL and 0.006 %
   in gain, settle at ss_cold by 3.7 ns and calibrate at tt by 0.05 % of
   full scale, each under a tenth of its limit. The calibrate pair was run
   at a 5 ns maximum step, and 10 ns moved its figures by 0.04 % against
   5 ns. The stability bench did not resolve its row at the default reltol:
   at ff_hot and 0 C its ripple fell from 0.79 to 0.54 mV with half the
   tolerance, so the 0.79 mV that missed the row was numerical.

Stability bench tolerance and lead-in
   Single ``signoff sim`` runs of the stability bench at ff_hot and 0 C with
   1.6 pF (extracted ring amplifier) gave 0.94 mV at the default reltol with
   an 8-cycle lead-in, 0.432 mV at reltol 2e-4 and a 2 ns maximum step,
   0.452 mV at 1e-4 and 1 ns, 0.445 mV at 5e-5 and 0.5 ns, and 0.401 mV at
   2e-4 with the former 10-cycle lead-in. Halving the tolerance moves the
   figure by 0.02 mV and two more lead-in cycles by 0.03 mV, both under a
   tenth of the limit (0.06 mV). The bench runs at 2e-4 with 8 cycles of
   lead-in (170 core-seconds a run, against about 100 before). At ff_hot and
   70 C it reads 0.18 mV, where CI had read 0.72 mV at the default reltol.

Linearity bench lead-in
   Eight cycles at −FS before the sweep, in place of twelve, moved the INL
   at ss_cold with 2.4 pF from 0.344 to 0.326 % of full scale and the gain
   error from 0.196 to 0.177 %, more than a tenth of either limit, because
   the servo is still moving there. The bench keeps twelve cycles.

Settle bench lead-in
   The settle bench at ss_cold gave 186.4 ns with 12 cycles at rest before
   the full-scale steps (CI on 3d6738f) and 186.2 ns with 8 cycles, far
   under a tenth of the limit (15 ns). It now waits 8 cycles, which took a
   run from 362 to 274 core-seconds.

Comparator latch metastable at the operating point
   With PD high from the start of the power-down bench, the operating point
   at tt and 70 C left the comparator's output latch at its metastable point
   (Q and QB at 0.81 V), which drew 29 µA, and a transient without noise
   never leaves it. The bench now enters power-down after two running
   cycles, as the part does in use (0.03 µA at tt, 0.23 µA at ff_hot).

Co-simulation time reversal
   When ngspice rejects a time point that Icarus has already reached, a few
   picoseconds after a clock edge, the d_cosim shim prints an error and the
   run is void. With the sequencer at 100 ps precision the step back stays
   inside one tick and the message no longer appears.

INL at ss_cold traced on the extracted whole circuit
   A copy of the linearity bench at ss_cold with 2.4 pF (ring amplifier
   extracted with the earlier layout, commit fe6a025, INL 0.344 %) saved the amplifier's input and
   output. Three effects of about the same size add up to the 2 mV error.
   The amplifier's differential input at the end of phase 2 is anywhere
   from −255 to +180 µV, because the loop stops once the last stage enters
   its dead zone, and it reaches the output through a noise gain of about
   five. The input at the end of phase 1 follows the previous held output
   in a bow from 19 µV at −FS to 185 µV near mid-scale and 131 µV at +FS,
   so the stored offset depends on the previous conversion. The amplifier's
   output still moves by up to ±210 µV in the last 20 ns before the hold
   opens. The steps then lie between 65.4 and 68.0 mV against an ideal of
   66.6 mV.

Settling at ss_cold in the whole circuit with the redrawn core
   With the redrawn core and the first-cut sizes the settle bench still gave
   185.2 ns at ss_cold (186.2 ns before), although the ring amplifier's own
   bench fell from 203.3 to 118.3 ns. A copy of the settle bench with the
   amplifier's input saved showed why. With 1.6 pF the output is within
   1 mV after about 100 ns and then creeps, 0.7 to 0.96 mV off at 150 ns,
   while the amplifier's differential input falls only from about ±300 µV
   at 150 ns to ±130 µV at the hold. The last stage is then nearly off, a
   few nA at ss_cold, and charges the output and ADC load slowly. With
   2.4 pF the same conversions settle in 64 to 123 ns. The summing-node
   common mode alternates by ±2.5 mV with the output's polarity.

INL at ss_cold with the redrawn core and the switch
   The same probe on the kept design (commit 5b7c0d5, INL 0.142 % at ss_cold
   with 2.4 pF) shows the end-of-phase-1 input between −13 and −47 µV over
   the sweep, against 19 to 185 µV before. The amplifier's input at the end
   of phase 2 is still −198 µV at −FS and +147 µV at +FS, and the output
   moves by about 100 µV in the last 20 ns before the hold near either end
   of the sweep. Steps lie between 65.8 and 66.9 mV. The rest of the INL is
   the creep of the settling row near full scale.
   The same run at half the tolerance (reltol 5e-5) gave 0.169 % and a gain
   error of 0.218 %, against 0.142 and 0.192 % as set. Where the output
   stops in the dead zone at ss_cold is not resolved by the bench's
   tolerance to a tenth of the INL limit, and the row misses at either
   tolerance. The bench is left at reltol 1e-4, because a linearity run
   already takes about 10 core-minutes.

Sequencer flow and gate-level netlist
-------------------------------------

Hold buffer leaking at ss
   The first gate-level netlist drew 5.92 µA in power-down at ss_cold and
   70 C. Nineteen ``dlygate4sd3_1`` hold buffers drew 311 nA each. A scan of
   every transistor size of the cell library found that only the kit's ss
   model of the 0.42/0.5 µm high-threshold PMOS leaks (316 nA at 70 C and
   70 nA at 0 C, against 0.002 nA for every other size and at tt). The flow
   now lists that cell under ``DONT_USE_CELLS``, and hold repair uses other
   buffers.

Flip-flops changing state with their clock still
   With the phases block's ``ckl`` wired straight to the kit flip-flops, they
   changed state at CLK-pin edges before ``ckl`` moved, with KLU and with the
   sparse solver, with and without wiring capacitance. Gear integration
   still failed at ff_hot, and reltol 1e-4 cured it at more than twice the
   run time. The power-down bench therefore takes ``ckl`` to the gate-level
   sequencer through a bridge pair, as ``lomrin`` does for the co-simulated
   logic, with 9 fF for the logic's clock-pin load, and sets ``xtrtol=7``.
   The logic's clock edge is ideal in that bench, while the comparator output
   and every logic output are driven by transistors.

Logic leakage in the power-down figure
   The gate-level sequencer added 1 to 8 nA to the power-down current at
   70 C (0.0302 µA at tt, 0.0101 µA at ss_cold, 0.2425 µA at ff_hot, against
   0.0281, 0.0111 and 0.2346 µA with the bench's fixed code, single
   ``signoff sim`` runs). The kit's cell netlists carry no junction areas,
   and their off currents sit near the simulator's conductance floor. The
   kit's Liberty gives 106 nA at tt and 100 C and 856 nA at ff, 1.95 V and
   100 C for the same cells, roughly 10 and 90 nA at 70 C, which would put
   ff_hot near 0.33 µA. The simulated figure is the transistor models' view
   and is lower than the Liberty's.

Model bench
-----------

Gain taken apart from the servo
   The charge amplifier run with the trim held where the plate and Cref
   charges balance (0.900 V at tt) gave a gain 0.14 % above the whole
   circuit's, because the servo settles the trim about 40 mV higher and its
   own charge sets the summing-node common mode, which moves the gain by
   about 0.11 % a millivolt. Gain and offset come from the whole circuit at
   code 100000, with the servo.

Charges summed from written currents
   Summing the written currents of the capacitor deck afterwards was off by
   up to 0.5 %, because ngspice changes its integration method at
   breakpoints. Each held node's current is integrated by the simulator into
   1 pF.

Settling fitted to the tail
   A fit of the settling tail alone gave tau of 40 ns at ss_cold, where the
   amplifier creeps in its dead zone, and left the model 0.9 mV short at the
   hold instant. The fit now makes the model cross half the step and enter a
   band of 0.1 % of the step when the circuit does.

Agreement at ss_cold and the order of the points
   With the charge amplifier's points and the reference in separate runs,
   the model missed at ss_cold by 0.123 % of full scale (0.735 mV at −FS with
   code 100001, reached straight from its lead-in). Bit 0 moved the held
   output by 28.48 mV at −FS and 27.53 mV at +FS against the array's 27.67 mV,
   because the ring amplifier rests anywhere in its dead zone. In one run,
   with the reference ordered +FS, rest, −FS at 100001 so that it continues
   from the last charge amplifier point, the same point reads 0.26 mV closer
   and the figure is 0.079 %. The ss_cold figure thus depends on the history
   of the points by more than a tenth of the limit.

Rows still open
---------------

The ripple row, which missed at ff_hot and 0 C with 0.79 mV, was a numerical
figure of the stability bench at the default reltol, and it holds at every
corner with the tolerance resolved (0.43 mV at ff_hot and 0 C).

Each row below misses its limit after the attempts listed. Figures are from
the whole circuit with the extracted ring amplifier unless a figure is marked
as schematic.

Settling at ss_cold
   First cut 202.5 ns (schematic). Saturated NMOS tail 193.8 ns, with RB of
   20 µm and 0.5/1.5 triode devices 163.1 ns (both schematic), 214 ns
   extracted. RB of 20 µm on the first-cut tails 194 ns, RB of 22 and 24 µm
   with the saturated tail 212 and 228 ns. Six floorplans of the earlier
   layout gave 190 to 228 ns in the ring amplifier's own bench, and the
   redrawn core 118 ns there, but 185 ns in the whole circuit. The resized
   core with current-limited second stages gave 162 to 168 ns in its first
   cut and 129 ns in its second, which was not kept for its noise and model
   agreement. The kept design gives 184.3 ns.

Noise
   CC of 2, 4 and 8 pF gave 653, 529 and 491 µV at ff_hot (schematic, with
   the earlier sensor probe). CC is 4 pF. The corrected probe gives 433 µV
   at ff_hot. The resized core raised it to 615 to 1310 µV, because its
   last stage runs in class A at ff. Storing the offset on the whole
   summing-node capacitance is the next step and needs its own review.

Start-up from a supply ramp
   The two-cycle servo never settled (8001 ns), a 50 fF integrator gave
   about 3.5 µs at tt, the one-cycle servo 3.5 to 6 µs, and a bias-ready
   reset made it worse.

INL at ss_cold and gain error at ff_hot
   The one-cycle servo brought the INL at ff_hot from 0.85 to 0.008 %, and
   the sweep from −FS removed the common-mode shift of the jump from rest.
   The redrawn core brought the INL at ss_cold from 0.34 to 0.16 %, and the
   switch across the summing nodes to 0.142 %. The resized core gave 0.154 %
   with 1.6 pF. The summing nodes sit 0.8 to 2.3 mV above VCM, which sets
   most of the gain error at ff_hot, and the resized core brought that to
   0.201 %.
