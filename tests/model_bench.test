package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_measure.tcl]

set scratch [makeDirectory model_bench_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the model's conversion: slew from 0, then exponential, 0.1 ns samples
proc model_wave {step slew tau {samples 2500} {interval 1e-10}} {
    set magnitude [expr {abs($step)}]
    set sign [expr {$step < 0 ? -1.0 : 1.0}]
    set corner [expr {min($slew * $tau, $magnitude)}]
    set turn [expr {($magnitude - $corner) / $slew}]
    set times {}
    set values {}
    for {set i 0} {$i <= $samples} {incr i} {
        set t [expr {$i * $interval}]
        if {$t < $turn} {
            set v [expr {$slew * $t}]
        } else {
            set v [expr {$magnitude - $corner * exp(-($t - $turn) / $tau)}]
        }
        lappend times $t
        lappend values [expr {$sign * $v}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# deck composition

set deck [write_file bench.sp "Title line\n.include spice/lomrin_analog.spice\n.include benches/fixture.spice\n.param leadin=6 trim=0.9\nx1 a b c\n.end\n"]

test compose-includes {header and cells follow the title, project paths become absolute} -body {
    split [model_measure::compose $deck /project /run/header.spice /run/cells.spice] \n
} -result {{Title line} {.include /run/header.spice} {.include /run/cells.spice} {.include /project/spice/lomrin_analog.spice} {.include /project/benches/fixture.spice} {.param leadin=6 trim=0.9} {x1 a b c} .end {}}

test compose-params {each override replaces its own value only} -body {
    set text [model_measure::compose $deck /p h n {trim 1.05 leadin 4}]
    lindex [split $text \n] 5
} -result {.param leadin=4 trim=1.05}

test compose-unknown {an override with no .param fails} -body {
    model_measure::compose $deck /p h n {lead 4}
} -returnCodes error -match glob -result {*no .param lead*}

test compose-missing {a missing deck fails} -body {
    model_measure::compose [file join $scratch none.sp] /p h n
} -returnCodes error -match glob -result {no deck*}

# simulation logs

test log-good {a finished run passes} -body {
    model_measure::check_log [write_file good.log "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 10\nNote: Simulation executed from .control section\n"]
} -result {}

test log-error {an error line fails the run} -body {
    model_measure::check_log [write_file error.log "Error: no such vector vtrim\nNote: Simulation executed from .control section\n"]
} -returnCodes error -match glob -result {*no such vector*}

test log-unfinished {a run that did not reach its end fails} -body {
    model_measure::check_log [write_file cut.log "Circuit: deck\ndoAnalyses: TRAN: Timestep too small\n"]
} -returnCodes error -match glob -result {*did not run to its end*}

test log-missing {a missing log fails} -body {
    model_measure::check_log [file join $scratch none.log]
} -returnCodes error -match glob -result {no simulation log*}

# charge counters

test charge-known {0.25 V of counter over the window is 0.25 pC} -body {
    format %.6g [model_measure::charge {0 1e-9 2e-9 3e-9} {0.1 0.1 0.35 0.35} 0.5e-9 2.5e-9]
} -result 2.5e-13

test charge-sign {a falling counter is a negative charge} -body {
    format %.6g [model_measure::charge {0 1e-9 2e-9} {0.4 0.4 -0.2} 0.5e-9 2e-9]
} -result -6e-13

test charge-window {an empty window fails} -body {
    model_measure::charge {0 1e-9} {0 1} 1e-9 0.5e-9
} -returnCodes error -match glob -result {empty charge window*}

test charge-record {a window outside the record fails} -body {
    model_measure::charge {0 1e-9} {0 1} 0 2e-9
} -returnCodes error -match glob -result {*outside the record*}

# settling fit, on the model's own conversions

test settle-slewing {a slewing conversion gives back its slew and tau} -body {
    lassign [model_wave 0.6 20e6 15e-9] times values
    lassign [model_measure::settling_fit $times $values 0 250e-9] slew tau
    list [near $slew 20e6 0.01] [near $tau 15e-9 0.01]
} -result {1 1}

test settle-negative {a step down fits as a step up} -body {
    lassign [model_wave -0.6 20e6 15e-9] times values
    lassign [model_measure::settling_fit $times $values 0 250e-9] slew tau
    list [near $slew 20e6 0.01] [near $tau 15e-9 0.01]
} -result {1 1}

test settle-twice {twice the tau and half the slew show} -body {
    lassign [model_wave 0.6 10e6 30e-9 5000] times values
    lassign [model_measure::settling_fit $times $values 0 500e-9] slew tau
    list [near $slew 10e6 0.01] [near $tau 30e-9 0.01]
} -result {1 1}

test settle-linear {without slewing the slew is the step over tau} -body {
    lassign [model_wave 0.6 1e9 12e-9] times values
    lassign [model_measure::settling_fit $times $values 0 250e-9] slew tau
    list [near $slew [expr {0.6 / 12e-9}] 0.01] [near $tau 12e-9 0.01]
} -result {1 1}

test settle-overshoot {a fast overshoot and a slow creep keep their band time, the half time gives way} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 2500} {incr i} {
        set t [expr {$i * 1e-10}]
        lappend times $t
        lappend values [expr {0.55 - 0.55 * exp(-$t / 8e-9) * cos($t / 12e-9) + 0.003 * exp(-$t / 60e-9) * (1 - exp(-$t / 8e-9))}]
    }
    set final [lindex $values end]
    set step [expr {$final - [lindex $values 0]}]
    lassign [model_measure::settling_fit $times $values 0 250e-9] slew tau
    set half [model_measure::last_exit $times $values 0 250e-9 $final [expr {$step / 2}]]
    set band [model_measure::last_exit $times $values 0 250e-9 $final [expr {$step / 1000}]]
    list [expr {[model_measure::exit_time $step $slew $tau 2] > $half}] \
        [near [model_measure::exit_time $step $slew $tau 1000] $band 0.001]
} -result {1 1}

test settle-flat {a flat wave fails} -body {
    model_measure::settling_fit {0 1e-9 2e-9} {0.1 0.1 0.1} 0 2e-9
} -returnCodes error -match glob -result {no step*}

test exit-missing {a wave that never comes near its final value fails} -body {
    model_measure::last_exit {0 1e-9 2e-9} {0 1 1} 0 2e-9 5 1
} -returnCodes error -match glob -result {*never comes within*}

test exit-times {exit times of the model's slewing, mixed and linear regimes} -body {
    list [format %.4g [model_measure::exit_time 0.6 20e6 5e-9 2]] \
        [format %.4g [model_measure::exit_time 0.6 20e6 20e-9 2]] \
        [format %.4g [model_measure::exit_time 0.6 1e9 10e-9 2]] \
        [format %.5g [model_measure::exit_time 0.6 20e6 20e-9 1000]]
} -result {1.5e-08 1.575e-08 6.931e-09 1.4005e-07}

# comparator flips

test flip-known {flips midway between the strobes around each change} -body {
    model_measure::flip_inputs {-2 -1 0 1 2 1 0 -1 -2} {0 0 0 1 1 1 1 0 0}
} -result {0.5 -0.5}

test flip-against {a decision that turns against the ramp fails} -body {
    model_measure::flip_inputs {-2 -1 0 1 2 1 0 -1 -2} {1 0 0 1 1 1 1 0 0}
} -returnCodes error -match glob -result {*against the ramp*}

test flip-none {a ramp without a change fails} -body {
    model_measure::flip_inputs {-2 -1 0 1 2 1 0 -1 -2} {0 0 0 0 0 0 0 0 0}
} -returnCodes error -match glob -result {0 decision changes on the ramp up}

test flip-garbled {a decision that is not 0 or 1 fails} -body {
    model_measure::flip_inputs {-2 -1 0 1 2 1 0 -1 -2} {0 0 0 x 1 1 1 0 0}
} -returnCodes error -match glob -result {*not 0 or 1*}

test flip-lengths {inputs and decisions of unequal length fail} -body {
    model_measure::flip_inputs {-2 -1 0 1 2} {0 0 1 1}
} -returnCodes error -match glob -result {*one decision*}

# parameter file

set good [dict create vexc 0.9 cf 1.2e-12 cref_p 2e-12 cref_n 2e-12 gain_error 0.001 offset 0.0127 \
    step0 0.025 step1 0.05 step2 0.1 step3 0.2 step4 0.4 step5 0.8 step_h -0.014 slew 2e7 tau 2e-8 \
    noise 4e-4 comp_offset -1e-5]

test params-missing {a missing name fails} -body {
    set path [file join $scratch good.params]
    model_measure::write_params $path [dict remove $good noise]
} -returnCodes error -match glob -result {no value for model parameter noise}

test params-written {a complete set is written as plain numbers} -body {
    set path [file join $scratch good.params]
    model_measure::write_params $path $good
    set lines [split [string trim [read_file $path]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {17 {vexc 0.9} {cf 1.2e-12} {comp_offset -1e-05}}

test params-unknown {an unknown name fails} -body {
    model_measure::write_params [file join $scratch bad.params] [dict replace $good gain 1]
} -returnCodes error -match glob -result {unknown model parameter gain}

test params-suffix {a value with a unit suffix fails} -body {
    model_measure::write_params [file join $scratch bad.params] [dict replace $good cf 1.2p]
} -returnCodes error -match glob -result {*cf is not a number*}

test params-nan {a value that is not finite fails} -body {
    model_measure::write_params [file join $scratch bad.params] [dict replace $good tau NaN]
} -returnCodes error -match glob -result {*tau is not a number*}

# agreement

test agreement-known {0.6 mV at full scale 0.6 V is 0.1 %} -body {
    format %.6g [model_measure::agreement {0.1 0.2006 -0.3} {0.1 0.2 -0.3} 0.6]
} -result 0.1

test agreement-first {the worst point first} -body {
    format %.6g [model_measure::agreement {-0.5012 0.2 0.3003} {-0.5 0.2 0.3} 0.6]
} -result 0.2

test agreement-last {the worst point last} -body {
    format %.6g [model_measure::agreement {0.3003 0.2 -0.5012} {0.3 0.2 -0.5} 0.6]
} -result 0.2

test agreement-count {unequal counts fail} -body {
    model_measure::agreement {0.1 0.2} {0.1} 0.6
} -returnCodes error -match glob -result {*against*}

test agreement-garbled {a value that is not a number fails} -body {
    model_measure::agreement {0.1 abc} {0.1 0.2} 0.6
} -returnCodes error -match glob -result {not a number*}

# figures of a post script

test printed-known {a figure line is read} -body {
    model_measure::printed_value "frozen_uvrms = 400\noutput_uvrms = 504.06\n" output_uvrms
} -result 504.06

test printed-missing {a missing figure fails} -body {
    model_measure::printed_value "frozen_uvrms = 400\n" output_uvrms
} -returnCodes error -match glob -result {no figure output_uvrms*}

test printed-garbled {a garbled figure fails} -body {
    model_measure::printed_value "output_uvrms = 5.0.4\n" output_uvrms
} -returnCodes error -match glob -result {no figure output_uvrms*}

cleanupTests
