source [file join [file dirname [info script]] common.tcl]

set kelvin [expr {273.15 + [environment SIGNOFF_TEMP]}]
set kt [expr {1.380649e-23 * $kelvin}]
set values [read_values [run_file noise.values] {frozen amplification}]
set frozen [dict get $values frozen]
set amplification [dict get $values amplification]

# probe gains come from transient measures, which keep a stale value when they fail
set gains [read_values [run_file noise.gains] {feedback gain_input}]
set feedback [dict get $gains feedback]
if {$feedback < 0.8e-12 || $feedback > 1.6e-12} {
    error "feedback capacitor reads $feedback F, not near 1.2 pF"
}
set gain_input [dict get $gains gain_input]
if {$gain_input < 3 || $gain_input > 12} {
    error "frozen-charge gain at the amplifier input is $gain_input, expected about 6"
}

# root sum of squares of one cell's device totals in a contribution listing
proc cell_share {path cell} {
    if {![file readable $path]} {
        error "no contribution file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set power 0.0
    set devices 0
    foreach line [split $text \n] {
        if {![regexp "^\\s*onoise_total\\.m\\.xdut\\.$cell\\.\\w+\\.\\w+\\s*=\\s*(\\S+)\\s*\$" $line -> value]} continue
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path: garbled line: $line"
        }
        set power [expr {$power + $value * $value}]
        incr devices
    }
    if {$devices == 0} {
        error "$path: no $cell device contributions"
    }
    return [expr {sqrt($power)}]
}

# The frozen term is the charge error left on the summing nodes when phase 1
# ends, already referred to the differential output, so the summing-node reset
# needs no kT/C term of its own. Its contribution listing must hold the
# autozero cell, whose switches set most of it.
set autozero [cell_share [run_file noise.contributions] xaz]
if {$autozero > $frozen * 1.001} {
    error "autozero share $autozero exceeds the frozen total $frozen"
}

# The amplification term is a .noise of the phase-2 network at OUTP and OUTN.
# It holds the hold switches' own noise into the ADC load, which is replaced
# by their kT/C on 1 pF, frozen when the hold opens.
set hold_switches [cell_share [run_file noise.amplification] xhold]
if {$hold_switches > $amplification * 1.001} {
    error "hold share $hold_switches exceeds the amplification total $amplification"
}
set hold [expr {2 * $kt / 1e-12}]
set amplified [expr {$amplification * $amplification - $hold_switches * $hold_switches}]
set output [expr {sqrt($frozen * $frozen + $amplified + $hold)}]

measure::report frozen_uvrms [expr {1e6 * $frozen}]
measure::report amplification_uvrms [expr {1e6 * $amplification}]
measure::report output_uvrms [expr {1e6 * $output}]
measure::report dynamic_range_db [expr {20 * log10(0.6 / sqrt(2) / $output)}]
