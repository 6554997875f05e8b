# Lomrin

Lomrin is a capacitance-to-voltage front end for a wearable patch, built at
transistor level on SKY130 for ngspice. It reads a differential capacitive
MEMS pressure sensor (two 2 pF capacitors on a shared plate), removes the
sensor's common-mode charge and its baseline difference, and hands the chip's
ADC a held differential sample of ±0.6 V full scale on its own 1 pF sampling
capacitors. A switched-capacitor charge amplifier built around a fully
differential ring amplifier integrates the charge that a 0.9 V plate step
pushes through the sensor. Two 2 pF capacitors driven in antiphase, trimmed by
a common-mode servo, cancel the common-mode charge, and a 6-bit binary
capacitor array, set at reset release by a successive-approximation search on
the sign of the held output, cancels the baseline. One conversion takes one
500 ns clock period. Supplies are 1.62 to 1.98 V and temperatures 0 to 70 C.

```
             EXC ──────────────┐ plate
                          ┌────┴────┐
                 INP ◄────┤ sensor  ├────► INN
                          └─────────┘
   excitation ──Cref──┐                ┌──Cref── excitation
   caldac ────array───┤                ├───array──── caldac
   cmservo ◄──────────┤  summing nodes ├──────────► cmservo
                      │                │
                    ──┴── autozero ────┴──   (Cf, CC, reset, CLA)
                          ringamp              (fully differential)
                             │
                           hold ─────────► OUTP, OUTN (ADC 1 pF each)
                             │
                        comparator ──► lomrin_ctrl (SAR) ──► CODE[5:0], DONE
   CLK, PD ─► phases (clock gate, non-overlapping phases)
   IREF ───► bias
```

## Results

The figures come from the `signoff run` of both configurations that `.ci/run`
made on a clean clone of commit bad3bdf, with nothing beside the clone and an
empty HOME (`spec/values.csv` in each run folder gives every run;
`make datasheet` turns the whole-circuit one into `doc/results.rst` and
`doc/offsets.rst`). A run of the same design in the work tree on 5b7c0d5 gave
the same values. In every transistor row the ring amplifier is its
extracted layout (capacitance only) and the other blocks are schematics with
estimated wire loads; the sign-off command labels these mixed runs
"schematic". The model rows compare the real-number model, with parameters
from block runs at the same corner, against those transistors. The worst
corner is named beside each figure.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| function_typical (full-scale error after calibration, tt, +0.8 pF) | ≤ 4.2 % FS | 0.38 % (tt) | extracted | met |
| function (every corner, +0.8 pF) | ≤ 4.2 % FS | 1.97 % (ff_hot) | extracted | met |
| residual (−0.8, 0, +0.8 pF) | ≤ 4 % FS | 2.29 % (ss_cold, 0 pF) | extracted | met |
| residual_mismatch (4 samples, tt) | ≤ 4 % FS | 0.41 % | extracted | met |
| calibration_cycles | ≤ 64 | 29 (every corner) | extracted | met |
| inl (1.6 and 2.4 pF) | ≤ 0.05 % FS | 0.142 % (ss_cold, 2.4 pF); 0.012 % at tt, 0.006 % at ff_hot | extracted | missed |
| gain_error | ≤ 0.2 % | 0.35 % (ff_hot, 1.6 pF) | extracted | missed |
| settling (2.4 and 1.6 pF) | ≤ 150 ns | 184.3 ns (ss_cold); 129.2 ns at tt, 148.7 ns at ff_hot | extracted | missed |
| noise (estimate, 70 C) | ≤ 400 µV rms | 433 µV (ff_hot); 421 µV at tt, 400.0 µV at ss_cold | extracted, estimate | missed |
| supply_current (tt) | ≤ 300 µA | 226.8 µA | extracted | met |
| powerdown_current (70 C, sequencer as kit cells) | ≤ 1 µA | 0.241 µA (ff_hot) | extracted | met |
| stability (0 and 70 C, 1.6 pF) | ≤ 0.6 mV | 0.47 mV (ff_hot, 0 C) | extracted | met |
| stability_mismatch (4 samples, tt) | ≤ 0.6 mV | 0.24 mV | extracted | met |
| startup | ≤ 4000 ns | 6001 ns (ff_hot, from the supply ramp) | extracted | missed |
| model_agreement (six points) | ≤ 0.1 % FS | 0.045 % (ss_cold); 0.036 % at tt, 0.037 % at ff_hot | model against extracted | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | model and RTL | met |
| logic_cosim_reset (project row: RST_N low and clock high from time zero) | 0 | 0 failed conditions | RTL with schematic phases and comparator | met |
| comparator_decisions (project row: held samples after a trial decision of either sign, 4 samples at every corner) | 0 | 0 wrong decisions | schematic | met |
| logic_setup_slack (slow, 5 % derate) | ≥ 0 ns | 8.541 ns | routed gates | met |
| logic_hold_slack (fast, 5 % derate) | ≥ 0 ns | 0.188 ns | routed gates | met |
| logic_route | 0 | 0 violations | routed gates | met |
| ringamp_settling (ring amplifier alone) | ≤ 150 ns | 133.8 ns (ff_hot); 118.1 ns at ss_cold, 124.5 ns at tt | extracted layout | met |
| ring amplifier DRC, LVS | clean, match | no violation, 89 devices and 13 ports matched | layout | met |
| dynamic_range (stretch) | ≥ 63 dB | 59.8 dB (ff_hot) | extracted, estimate | missed |
| sndr_model (stretch) | ≥ 60 dB | 61.3 dB (ff_hot); 61.5 dB at tt, 62.2 dB at ss_cold | model | met |

Every missed row stands in `signoff/pending` with its reason, and the
attempts made on each are in `doc/design_notes.rst`. The datasheet
(`doc/datasheet.rst`) gives every corner and the offset after calibration at
each baseline. `signoff/ringamp.toml` ends SIGNOFF PASS and
`signoff/lomrin.toml` ends SIGNOFF OPEN, which is not a sign-off.

Outside CI, `make calibration-mismatch` calibrated the whole circuit at −0.8
and +0.8 pF at ss_cold and ff_hot, nominal and in four fixed-seed mismatch
samples each, on commit 91fd12d. Every one of the 20 runs met the residual
limit, with 1.22 % at ss_cold and 1.83 % at ff_hot the largest
(`doc/calibration_mismatch.rst`, ring amplifier extracted). That record was
made with the earlier layout of the ring amplifier and without the switch
across the summing nodes, and it was not repeated for the present design.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCM | input | 0.9 V common mode: excitation level, summing-node reset level and CMFB reference |
| IREF | input | 10 µA into the pin |
| CLK | input | 2 MHz. High is phase 1 (auto-zero), low is phase 2 (amplification) |
| RST_N | input | Low resets the logic. Calibration starts at its release |
| PD | input | High powers down every block and stops the internal clock |
| EXC | output | Drives the sensor's shared plate |
| INP, INN | inout | Sensor sense lines, the summing nodes |
| OUTP, OUTN | output | Held sample, VCM ± 0.3 V at full scale, valid while CLK is high |
| CODE[5:0], DONE | output | Calibration code and done flag |

The held sample exists only on the ADC's sampling capacitors, because the hold
is a pair of transmission gates. The ADC's 1 pF on OUTP and on OUTN must
therefore stay connected from reset release onward and throughout CLK low, and
during calibration it must stay connected and undisturbed until the comparator
has decided, within 20 ns of the falling clock edge. An ADC that samples while CLK is high
must close its switch with its capacitor already carrying the current sample.

## Use

The tools are those of this machine: ngspice 45, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with its flow scripts, Tcl with tcllib, and
`signoff`, the sign-off command of the design flow, which this project needs. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`. The plot targets, which CI does not run, also need
gnuplot (`apt-get install gnuplot-nox`).

The ring amplifier is drawn (`layout/ringamp.tcl`, Magic from the kit's device
generators). The script reads the device list and sizes from
`spice/ringamp.spice` when it runs, so a resized netlist redraws without an
edit. `signoff/ringamp.toml` checks the drawing (DRC, LVS, capacitance
extraction) and holds its settling row, and every bench of
`signoff/lomrin.toml` simulates that extraction in place of the schematic.
The other blocks are simulated as schematics with estimated wire loads.

| Command | What it does |
|---|---|
| `make calibrate` | the whole circuit with its logic, calibrating at a +0.8 pF baseline and converting at tt; prints its figures |
| `make ci` | builds the logic and the layout, runs the measurement tests, prints the open items and runs `signoff run` whole on `signoff/ringamp.toml` and `signoff/lomrin.toml` (the test command, also run by `.ci/run`) |
| `make layout` | draws the ring amplifier into `build/layout/ringamp.gds` |
| `make drc`, `make lvs`, `make extract` | the sign-off command's DRC, LVS and extraction of the drawn ring amplifier |
| `make layout-plot` | the layout picture of the datasheet |
| `make netcaps` | the extracted capacitance of the second-stage nodes and the first-stage outputs of the drawn ring amplifier |
| `make ringamp-corners`, `make ringamp-corners-extracted` | the ring amplifier's testbench (settling, ripple in each phase, effective gain, the input left at the end of phase 1 after each polarity, the last stage's current) at the three corners, ff_hot at 0 C and the res/cap and supply crossings, on the schematic and on the extraction, into `doc/ringamp_corners.rst` and `doc/ringamp_corners_extracted.rst` |
| `make wiring-budget` | the ring amplifier's own bench at ss_cold on the schematic with wiring added on each second-stage node, into `doc/wiring_budget.rst` |
| `make crossed` | block testbenches at the crossings of supply, temperature, process and res/cap, into `doc/crossed_corners.rst` |
| `make tolerance` | each judged bench as set and with half its tolerance, into `doc/tolerance.rst` |
| `make blocks` | each block's own testbench at tt |
| `make timing` | one run of each bench at tt, in core-seconds |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd: slack at the slow and fast corners with a 5 % derate, routing violations, and a check that `spice/lomrin_ctrl_gl.spice` is its netlist |
| `make gl-netlist` | writes `spice/lomrin_ctrl_gl.spice`, the sequencer's routed netlist as kit cells, from the last `make flow` |
| `make datasheet`, `make plots` | the results and offset tables and the plots of the datasheet, from the last whole `signoff run` of `signoff/lomrin.toml` |
| `make model-calibration` | the model bench's block simulations at each corner, then the sequencer calibrating the model at 33 baselines from −0.8 to +0.8 pF, into `doc/model_calibration.rst` |
| `make model-sine` | the same parameters, then a full-scale 198.4 Hz sine on the model at 2 MS/s, its SNDR and spectrum, into `doc/model_sine.rst` |
| `make calibration-mismatch` | the whole circuit calibrating at −0.8 and +0.8 pF baselines at ss_cold and ff_hot, nominal and in four fixed-seed mismatch samples, into `doc/calibration_mismatch.rst`, with `MISMATCH_JOBS` simulations at a time (2 by default) |

Each figure in this document names the run that made it and whether it comes
from the schematic, an extracted layout or the model.

## Documents

| File | Contents |
|---|---|
| `doc/datasheet.rst` | operating conditions, transfer, results at every corner, plots |
| `doc/design_review.rst` | faults found in the plan, their fixes and the benches that cover them |
| `doc/design_notes.rst` | design failures met while designing, with cause and fix |
| `doc/timing.rst` | core time of the benches and of CI |
| `doc/model.rst` | the real-number model: equations, ports, parameter file, runs |
| `doc/model_calibration.rst` | calibration on the model at 33 baselines and every corner (generated) |
| `doc/model_sine.rst` | SNDR and spectrum of a full-scale sine on the model at every corner (generated) |
| `doc/model_bench.rst` | the model's parameters from block runs, its transistor reference and their agreement at each corner |
| `doc/calibration_mismatch.rst` | the whole circuit calibrating with four fixed-seed mismatch samples at ss_cold and ff_hot (generated) |
| `doc/crossed_corners.rst` | block testbenches at the crossed corners (generated) |
| `doc/ringamp_corners.rst`, `doc/ringamp_corners_extracted.rst` | the ring amplifier's testbench at its corners and crossings, schematic and extracted (generated) |
| `doc/wiring_budget.rst` | settling at ss_cold against wiring on the second-stage nodes (generated) |
| `doc/tolerance.rst` | the tolerance comparison of the judged benches (generated) |

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | one block a file (ringamp, autozero, bias, excitation, cmservo, caldac, hold, comparator, phases), the parents `lomrin_analog` and `lomrin`, and the sequencer's gate-level netlist `lomrin_ctrl_gl` (generated by `make gl-netlist`) |
| `rtl/` | the sequencer and SAR, `lomrin_ctrl.sv` |
| `model/` | the real-number model of the front end, `lomrin_model.sv`, and its Icarus runners for points, the sine and the calibration |
| `benches/` | the signoff benches as plain ngspice decks, with the bench fixture (sensor, reference current, clock, loads), and the decks of the model bench (`benches/model/`) |
| `scripts/` | Tcl post-processing of the benches, the logic bench, the model bench (`model_bench.tcl`, `model_measure.tcl`), the model's procs (`model.tcl`) and long records, datasheet, plot, crossed-corner and tolerance scripts, and the KLayout macro (Python, as KLayout has no Tcl) that draws the layout picture |
| `tb/` | each block's own testbench and the sequencer's Icarus testbenches |
| `tests/` | tests of the measurement code and the model (`tests/run.tcl`), the typed-in parameter sets of the model (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `layout/` | the Magic script of the ring amplifier |
| `flow/` | the OpenROAD flow configuration and constraints of the sequencer |
| `signoff/` | the configurations, the locked limits and the pending list |
