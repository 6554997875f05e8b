source [file join [file dirname [info script]] common.tcl]

set vdd [environment SIGNOFF_VDD]

# full-scale conversions that follow one of the other sign, both rest values
set worst {}
foreach name {ringamp_settle_high.dat ringamp_settle_low.dat} {
    set waves [measure::read_waves [run_file $name] {vod clk step}]
    set times [dict get $waves time]
    set steps [dict get $waves step]
    set counted 0
    foreach start [lrange [clock_edges $waves $vdd fall] end-2 end] {
        set stop [measure::crossing $times [dict get $waves clk] [expr {$vdd / 2}] rise $start]
        set now [measure::value_at $times $steps [expr {$start + 125e-9}]]
        set before [measure::value_at $times $steps [expr {$start - 375e-9}]]
        if {abs(abs($now - $before) - 16) > 0.01} {
            error "$name: conversion at $start is not a full-scale step"
        }
        lappend worst [measure::settle_time $times [dict get $waves vod] $start $stop 0.6e-3]
        incr counted
    }
    if {$counted < 3} {
        error "$name: fewer than three full-scale steps"
    }
}

measure::report settle_ns [expr {1e9 * [measure::worst $worst]}]
