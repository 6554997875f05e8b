source [file join [file dirname [info script]] common.tcl]

set kelvin [expr {273.15 + [environment SIGNOFF_TEMP]}]
set kt [expr {1.380649e-23 * $kelvin}]
set frozen [dict get [read_values [run_file noise.values] {frozen}] frozen]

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

# share of the frozen noise from the autozero cell, whose reset, auto-zero and
# CLA switches are all open at the hold instant. The Cf output switches, closed
# only in phase 2, add a little there that this estimate does not cover.
proc autozero_share {path} {
    if {![file readable $path]} {
        error "no contribution file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set power 0.0
    set devices 0
    foreach line [split $text \n] {
        if {![regexp {^\s*onoise_total\.m\.xdut\.xaz\.\w+\.\w+\s*=\s*(\S+)\s*$} $line -> value]} continue
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path: garbled line: $line"
        }
        set power [expr {$power + $value * $value}]
        incr devices
    }
    if {$devices == 0} {
        error "$path: no autozero device contributions"
    }
    return [expr {sqrt($power)}]
}
set autozero [autozero_share [run_file noise.contributions]]
if {$autozero > $frozen * 1.001} {
    error "autozero share $autozero exceeds the frozen total $frozen"
}

# The frozen charge is already referred to the differential output and
# includes the summing-node reset, so no separate reset kT/C is added.
# ngspice finds no operating point for phase 2, whose summing nodes and
# amplifier inputs float, so each device still acting at the hold instant is
# taken to add again what it froze in phase 1. Low-frequency noise that
# auto-zero cancels is kept in both terms, which errs high.
set stored [expr {$frozen * $frozen}]
set repeated [expr {max(0.0, $stored - $autozero * $autozero)}]
set hold [expr {2 * $kt / 1e-12}]
set output [expr {sqrt($stored + $repeated + $hold)}]

measure::report frozen_uvrms [expr {1e6 * $frozen}]
measure::report output_uvrms [expr {1e6 * $output}]
measure::report dynamic_range_db [expr {20 * log10(0.6 / sqrt(2) / $output)}]
