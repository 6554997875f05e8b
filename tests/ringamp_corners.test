package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory ringamp_corners_scratch]
set argv0 tests
source [file join $root scripts ringamp_corners.tcl]

# a testbench log with one block of figures for each rest value
proc write_log {name blocks {extra {}}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "vneg                =  -6.003083e-01"
    foreach {rest figures} $blocks {
        puts $channel "rest $rest pF"
        foreach {figure value} $figures {
            puts $channel "$figure = $value"
        }
    }
    puts -nonewline $channel $extra
    close $channel
    return $path
}

set low {settle_ns 7.1575e+01 effective_gain 5.4903e+04 gain_error_fixed_cm_pct 0.05
    ripple_p1_dm_mv 2.0e-04 ripple_p1_cm_mv 1.9e-01 ripple_p2_dm_mv 3.0e-01 ripple_p2_cm_mv 3.5e-03}
set high {settle_ns 9.4817e+01 effective_gain 3.0950e+03 gain_error_fixed_cm_pct -0.137
    ripple_p1_dm_mv 4.0e-04 ripple_p1_cm_mv 2.2e-01 ripple_p2_dm_mv 6.9e-03 ripple_p2_cm_mv 5.8e-03}

test corners-slower-rest {the slower rest value's settling, in either order} -body {
    list [combined [rest_figures [write_log a.log [list 1.6 $low 2.4 $high]]] settle_ns max] \
        [combined [rest_figures [write_log b.log [list 2.4 $high 1.6 $low]]] settle_ns max]
} -result {94.817 94.817}

test corners-lower-gain {the lower effective gain, in either order} -body {
    list [combined [rest_figures [write_log a.log [list 1.6 $low 2.4 $high]]] effective_gain min] \
        [combined [rest_figures [write_log b.log [list 2.4 $high 1.6 $low]]] effective_gain min]
} -result {3095.0 3095.0}

test corners-gain-error-sign {the larger gain error keeps its sign, in either order} -body {
    list [combined [rest_figures [write_log a.log [list 1.6 $low 2.4 $high]]] gain_error_fixed_cm_pct absmax] \
        [combined [rest_figures [write_log b.log [list 2.4 $high 1.6 $low]]] gain_error_fixed_cm_pct absmax]
} -result {-0.137 -0.137}

test corners-phase-ripple {each phase takes the larger of its two modes, and the rest values stay apart} -body {
    set rests [phase_ripples [rest_figures [write_log a.log [list 1.6 $low 2.4 $high]]]]
    list [dict get $rests 1.6 ripple_p1_mv] [dict get $rests 1.6 ripple_p2_mv] \
        [dict get $rests 2.4 ripple_p1_mv] [dict get $rests 2.4 ripple_p2_mv] \
        [combined $rests ripple_p2_mv max]
} -result {0.19 0.3 0.22 0.0069 0.3}

test corners-failed-measure {a failed measure fails the log, since ngspice keeps the earlier value} -body {
    rest_figures [write_log c.log [list 1.6 $low 2.4 $high] " meas tran vpos find vod at=1998n failed!\n"]
} -returnCodes error -match glob -result {*failed!*}

test corners-missing-figure {a figure missing at one rest value fails} -body {
    combined [rest_figures [write_log d.log [list 1.6 $low 2.4 {settle_ns 90}]]] effective_gain min
} -returnCodes error -result {effective_gain not printed at rest 2.4 pF}

test corners-garbled-value {a figure that is not a number fails} -body {
    rest_figures [write_log e.log [list 1.6 {settle_ns nan}]]
} -returnCodes error -match glob -result {*settle_ns is not a number: nan}

test corners-no-rest {a log without a rest block fails} -body {
    rest_figures [write_log f.log {}]
} -returnCodes error -match glob -result {*no rest value printed}

test corners-missing-log {a missing log fails} -body {
    rest_figures [file join $scratch none.log]
} -returnCodes error -match glob -result {*no such file*}

proc write_netlist {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set extracted "X3 VSS cnp OP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 w=1 l=0.5
X7 OP cpp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 w=3 l=0.5
X12 ON cnn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 w=1 l=0.5
X15 cnp xp VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 w=4 l=0.5
"

test corners-extracted-names {each side's last-stage nmos, whichever way its drain and source are named} -body {
    last_stage_names [write_netlist a.spice $extracted]
} -result {xs3np x3 xs3nn x12}

test corners-extracted-missing {a netlist without one side's last stage fails} -body {
    last_stage_names [write_netlist b.spice [string map {"X12 ON cnn" "X12 ON cnp2"} $extracted]]
} -returnCodes error -match glob -result {*no last-stage nmos on cnn}

test corners-extracted-twice {two last-stage nmos on one side fail} -body {
    last_stage_names [write_netlist c.spice "$extracted[string map {X3 X30} [lindex [split $extracted \n] 0]]\n"]
} -returnCodes error -match glob -result {*more than one last-stage nmos on cnp}

cleanupTests
