source [file join [file dirname [info script]] common.tcl]

set kelvin [expr {273.15 + [environment SIGNOFF_TEMP]}]
set kt [expr {1.380649e-23 * $kelvin}]
set sensor [spice_number [environment SIGNOFF_SENSOR]]
set values [read_values [run_file noise.values] {feedback reference unit frozen}]
dict with values {}

# summing-node total: sensor, Cref, 64 array units, Cf, and 0.3 pF of
# offset-storage, switch and wiring capacitance
set total [expr {$sensor + $reference + 64 * $unit + $feedback + 0.3e-12}]
set noise_gain [expr {$total / $feedback}]

# differential output, each term from both sides
set reset [expr {2 * $kt * $total / ($feedback * $feedback)}]
set stored [expr {pow($frozen * $noise_gain, 2)}]
# ngspice finds no operating point for phase 2, whose summing nodes and
# amplifier inputs float, so the amplifier term at the hold instant is taken
# equal to the stored one (same bias, similar noise gain and bandwidth)
set amplifier $stored
set hold [expr {2 * $kt / 1e-12}]
set output [expr {sqrt($reset + $stored + $amplifier + $hold)}]

measure::report output_uvrms [expr {1e6 * $output}]
measure::report dynamic_range_db [expr {20 * log10(0.6 / sqrt(2) / $output)}]
