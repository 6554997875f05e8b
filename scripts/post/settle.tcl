source [file join [file dirname [info script]] common.tcl]

set vdd [environment SIGNOFF_VDD]

# full-scale conversions after the first step from rest, both rest values
set worst {}
foreach name {settle_high.dat settle_low.dat} {
    set waves [measure::read_waves [run_file $name] {vod clk step}]
    set times [dict get $waves time]
    set falls [clock_edges $waves $vdd fall]
    set counted 0
    foreach start [lrange $falls end-2 end] {
        set stop [measure::crossing $times [dict get $waves clk] [expr {$vdd / 2}] rise $start]
        set step [measure::value_at $times [dict get $waves step] [expr {$start + 125e-9}]]
        if {abs($step - 16) > 0.01 && abs($step) > 0.01} {
            error "$name: conversion at $start is not at full scale"
        }
        lappend worst [measure::settle_time $times [dict get $waves vod] $start $stop 0.6e-3]
        incr counted
    }
    if {$counted < 3} {
        error "$name: fewer than three full-scale conversions"
    }
}

measure::report settle_ns [expr {1e9 * [measure::worst $worst]}]
