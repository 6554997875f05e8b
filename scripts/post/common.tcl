source [file join [file dirname [info script]] .. measure.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc run_file {name} {
    return [file join [environment SIGNOFF_DIR] $name]
}

# spice number with an engineering suffix
proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        if {$suffix eq ""} { return $mantissa }
        return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
    }
    error "not a spice number: $text"
}

# rising clock edges after a time, at half the supply
proc clock_edges {waves vdd direction {start 0}} {
    set times [dict get $waves time]
    set clock [dict get $waves clk]
    set edges {}
    set t $start
    while {![catch {measure::crossing $times $clock [expr {$vdd / 2}] $direction $t} edge]} {
        lappend edges $edge
        set t [expr {$edge + 1e-9}]
    }
    return $edges
}

# held sample of each conversion: the output 200 ns into phase 1,
# with the step value in the middle of the phase 2 before it
proc conversions {waves vdd {start 0}} {
    set times [dict get $waves time]
    set result {}
    foreach edge [clock_edges $waves $vdd rise $start] {
        set read [expr {$edge + 200e-9}]
        set middle [expr {$edge - 125e-9}]
        if {$read > [lindex $times end] || $middle < [lindex $times 0]} continue
        lappend result [list $edge \
            [measure::value_at $times [dict get $waves step] $middle] \
            [measure::value_at $times [dict get $waves vod] $read]]
    }
    return $result
}

# kit MIM of the feedback geometry, from its current on a 1 V/us ramp
proc reference_capacitance {waves} {
    set farad [expr {[measure::value_at [dict get $waves time] [dict get $waves iref] 0.5e-6] / 1e6}]
    if {$farad < 0.5e-12 || $farad > 2e-12} {
        error "reference capacitor reads $farad F, not near 1.2 pF"
    }
    return $farad
}

# "name = value" lines written by print
proc read_values {path names} {
    if {![file readable $path]} {
        error "no value file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path: garbled line: $line"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$path: no value for $name"
        }
    }
    return $result
}

# worst settling time of the last three conversions of each record, each a
# full-scale step from the conversion before it
proc full_scale_settling {names vdd} {
    set worst {}
    foreach name $names {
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
    return [measure::worst $worst]
}
