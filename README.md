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

RESULTS_TABLE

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
has decided at the falling clock edge. An ADC that samples while CLK is high
must close its switch with its capacitor already carrying the current sample.

## Use

The tools are those of this machine: ngspice 45, Icarus Verilog, Tcl with
tcllib, and `signoff`, the sign-off command of the design flow, which this
project needs. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make calibrate` | the whole circuit with its logic, calibrating at a +0.8 pF baseline and converting at tt; prints its figures |
| `make ci` | builds the logic, runs the measurement tests, prints the open items and runs `signoff run signoff/lomrin.toml` whole (the test command, also run by `.ci/run`) |
| `make blocks` | each block's own testbench at tt |
| `make timing` | one run of each bench at tt, in core-seconds |

Each figure in this document names the run that made it and whether it comes
from the schematic, an extracted layout or the model.
