package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

set work [file join $root build tests model]
file mkdir $work
set known [file join $root tests cases model_known.params]

# the known set with some entries replaced, removed or added
proc variant {name changes {drop {}} {append {}}} {
    global known work
    set channel [open $known r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set output {}
    foreach line $lines {
        set key [lindex $line 0]
        if {$key in $drop} continue
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        lappend output $line
    }
    lappend output {*}$append
    set path [file join $work $name.params]
    set channel [open $path w]
    puts $channel [join $output \n]
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {return 0}
    foreach value $values target $expected {
        if {![near $value $target $tolerance]} {return 0}
    }
    return 1
}

# held output, settled

test points-equation {sensor, reference, gain, offset, array and H as the equation gives them} -body {
    all_near [model::points $known {
        {2.2e-12 1.8e-12 32 0}
        {2e-12 2e-12 33 0}
        {2e-12 2e-12 31 1}
        {1.8e-12 2.2e-12 0 0}
        {2.05e-12 2e-12 63 1}
    } $work] {0.22475 -0.06225 -0.08725 -0.68925 0.269875} 1e-9
} -result 1

test points-bits {each bit moves the output by its own step} -body {
    set values [model::points $known {
        {2e-12 2e-12 32 0} {2e-12 2e-12 33 0} {2e-12 2e-12 34 0} {2e-12 2e-12 36 0}
        {2e-12 2e-12 40 0} {2e-12 2e-12 48 0} {2e-12 2e-12 0 0} {2e-12 2e-12 32 1}
    } $work]
    set base [lindex $values 0]
    set steps {}
    foreach value [lrange $values 1 end] {
        lappend steps [expr {$value - $base}]
    }
    all_near $steps {0.01 0.02 0.04 0.08 0.16 -0.32 -0.005} 1e-9
} -result 1

test points-order {points run one after another and keep their order} -body {
    all_near [model::points $known {{2e-12 2e-12 33 0} {2.2e-12 1.8e-12 32 0}} $work] {-0.06225 0.22475} 1e-9
} -result 1

# settling inside phase 2

test points-linear-settling {a slow linear settling holds 1 - exp(-250 ns / tau) of the step} -body {
    set slow [variant slow {tau 100e-9}]
    all_near [model::points $slow {{2.2e-12 1.8e-12 32 0}} $work] \
        [list [expr {0.22475 * (1.0 - exp(-2.5))}]] 1e-9
} -result 1

test points-slewing {slew to within slew*tau, then settle, and a step still slewing at the hold} -body {
    set slewing [variant slewing {slew 1e6 tau 10e-9}]
    all_near [model::points $slewing {{2.2e-12 1.8e-12 32 0} {1.8e-12 2.2e-12 0 0}} $work] \
        [list [expr {0.22475 - 0.01 * exp(-(250e-9 - (0.22475 - 0.01) / 1e6) / 10e-9)}] -0.25] 1e-9
} -result 1

# comparator and sequencer on the model

test calibration-known {codes and residuals of a noise-free calibration} -body {
    set rows [model::calibration $known {0.1e-12 0.5e-12 -0.31e-12 -0.5e-12} $work]
    set codes {}
    set cycles {}
    set residuals {}
    foreach row $rows {
        lassign $row code cycle residual
        lappend codes $code
        lappend cycles $cycle
        lappend residuals $residual
    }
    list $codes $cycles [all_near $residuals {0.002 -0.001 -0.002425 -0.1335} 1e-9]
} -result {{32 2 62 63} {29 29 29 29} 1}

test calibration-comparator-offset {a comparator offset moves the code by its sign} -body {
    set up [variant comparator_up {comp_offset 0.004}]
    set down [variant comparator_down {comp_offset -0.008}]
    list [model::calibration $up {0.1e-12} $work] [model::calibration $down {0.1e-12} $work]
} -match glob -result {{{31 29 -8.0000000000*e-03}} {{33 29 1.2000000000*e-02}}}

# sine record and SNDR

test sine-known-noise {1 mV of noise under a 0.594 V sine gives 52.47 dB} -body {
    set noisy [variant noisy {noise 1e-3}]
    set sndr [model::sine $noisy $work]
    list [near $sndr [expr {20.0 * log10(0.594 / sqrt(2.0) / 1e-3)}] 0.5] [format %.2f $sndr]
} -match glob -result {1 52.*}

test sine-phase {the output follows csp - csn in phase, sample 0 at phase 0} -body {
    lassign [model::sine_fit [model::sine_record $known $work] [model::sine_frequency]] amplitude dc rest cosine sine
    list [near $sine 0.594 1e-9] [near $cosine 0.0 1e-9] [near $dc -0.07225 1e-9]
} -result {1 1 1}

test fit-harmonic {a third harmonic 40 dB down gives exactly 40 dB} -body {
    set samples {}
    for {set n 0} {$n < 1000} {incr n} {
        lappend samples [expr {0.3 + 0.5 * sin(2 * acos(-1) * 0.01 * $n) + 0.005 * cos(2 * acos(-1) * 0.03 * $n)}]
    }
    format %.6f [model::sndr_db $samples 0.01]
} -result 40.000000

test fit-noncoherent {amplitude, dc and phase of a record with a fractional number of periods} -body {
    set samples {}
    for {set n 0} {$n < 1000} {incr n} {
        lappend samples [expr {-0.2 + 0.25 * cos(2 * acos(-1) * 0.01234 * $n) - 0.1 * sin(2 * acos(-1) * 0.01234 * $n)}]
    }
    lassign [model::sine_fit $samples 0.01234] amplitude dc rest cosine sine
    list [near $amplitude [expr {hypot(0.25, 0.1)}] 1e-12] [near $dc -0.2 1e-12] \
        [near $cosine 0.25 1e-12] [near $sine -0.1 1e-12] [near $rest 0.0 1e-12]
} -result {1 1 1 1 1}

test fit-known-noise {seeded gaussian noise of 1 mV under a 0.5 V sine} -body {
    expr {srand(7)}
    set samples {}
    for {set n 0} {$n < 8192} {incr n} {
        set gaussian [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2 * acos(-1) * rand())}]
        lappend samples [expr {0.5 * sin(2 * acos(-1) * 61.0 / 8192 * $n) + 1e-3 * $gaussian}]
    }
    near [model::sndr_db $samples [expr {61.0 / 8192}]] [expr {20 * log10(0.5 / sqrt(2) / 1e-3)}] 0.5
} -result 1

test fit-garbled {a sample that is not a number fails} -body {
    model::sine_fit [lreplace [lrepeat 64 0.1] 5 5 0.1x] 0.1
} -returnCodes error -match glob -result {*sample 5 '0.1x' is not a number*}

test fit-short {too few samples fail} -body {
    model::sine_fit {0.1 0.2 0.3} 0.1
} -returnCodes error -match glob -result {*too few*}

test fit-frequency {a frequency at or above half the sample rate fails} -body {
    model::sine_fit [lrepeat 64 0.1] 0.5
} -returnCodes error -match glob -result {*frequency*}

test fit-unbounded {a record that the fit leaves nothing of fails} -body {
    model::sndr_db [lrepeat 64 0.0] 0.125
} -returnCodes error -match glob -result {*unbounded*}

# parameter file faults

test params-missing-file {a missing parameter file fails} -body {
    model::points [file join $work none.params] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*no readable parameter file*}

test params-missing-entry {a parameter file without tau fails} -body {
    model::points [variant no_tau {} tau] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*'tau' is missing*}

test params-unit-suffix {a value with a unit suffix fails} -body {
    model::points [variant suffix {cf 1.2p}] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*'1.2p' is not a number*}

test params-garbled {a value that is not a number fails} -body {
    model::points [variant garbled {offset 0.0.2}] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*'0.0.2' is not a number*}

test params-repeated {an entry given twice fails} -body {
    model::points [variant repeated {} {} {{cf 1.3e-12}}] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*'cf' given twice*}

test params-unknown {an unknown entry fails} -body {
    model::points [variant unknown {} {} {{gain 1.0}}] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*unknown parameter 'gain'*}

test params-extra-field {a line with a third field fails} -body {
    model::points [variant extra {vexc {0.9 V}}] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*expected 'name value'*}

test params-empty-value {a name without its value fails} -body {
    model::points [variant empty {} {} {{step6}}] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*expected 'name value'*}

test params-nonphysical {a negative time constant fails} -body {
    model::points [variant negative {tau -1e-9}] {{2e-12 2e-12 32 0}} $work
} -returnCodes error -match glob -result {*tau must be positive*}

test params-sine {the sine fails on a garbled file too} -body {
    model::sine [variant garbled_sine {noise abc}] $work
} -returnCodes error -match glob -result {*'abc' is not a number*}

test params-calibration {the calibration fails on a missing entry too} -body {
    model::calibration [variant no_offset {} comp_offset] {0.1e-12} $work
} -returnCodes error -match glob -result {*'comp_offset' is missing*}

# point list faults

test points-bad-code {a code above 63 fails} -body {
    model::points $known {{2e-12 2e-12 64 0}} $work
} -returnCodes error -match glob -result {*is not {csp csn code hs}*}

test points-bad-field {a point with three fields fails} -body {
    model::points $known {{2e-12 2e-12 32}} $work
} -returnCodes error -match glob -result {*is not {csp csn code hs}*}

test points-none {an empty point list fails} -body {
    model::points $known {} $work
} -returnCodes error -match glob -result {*no point*}

test calibration-bad-baseline {a baseline with a unit suffix fails} -body {
    model::calibration $known {0.8p} $work
} -returnCodes error -match glob -result {*not a number in F*}

cleanupTests
