package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_records.tcl]

set work [file join $root build tests model_records]
file mkdir $work
set typical [file join $root tests cases cap_low_offsets_both_positive.params]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spectrum_line {path bin} {
    lindex [split [string trim [read_file $path]] \n] [expr {$bin - 1}]
}

test spectrum-full-scale {a full-scale sine reads 0 dB in its own bin} -body {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend samples [expr {0.6 * sin(2 * acos(-1) * 13 * $n / 1024.0)}]
    }
    spectrum $samples [file join $work spectrum.dat]
    lassign [spectrum_line [file join $work spectrum.dat] 13] frequency level
    list [expr {abs($frequency - 13 * 2e6 / 1024) < 1e-6}] [expr {abs($level) < 1e-6}]
} -result {1 1}

test spectrum-half-scale {half of full scale reads -6.02 dB} -body {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend samples [expr {0.3 * cos(2 * acos(-1) * 29 * $n / 1024.0)}]
    }
    spectrum $samples [file join $work spectrum.dat]
    format %.2f [lindex [spectrum_line [file join $work spectrum.dat] 29] 1]
} -result -6.02

test table-widths {columns take the widest cell} -body {
    rst_table {A Longer} {{wide-cell 1} {x 22}}
} -result {{========= ======} {A         Longer} {========= ======} {wide-cell 1} {x         22} {========= ======}}

test calibration-clean {a set within the array's reach misses nothing} -body {
    set case_file $typical
    set document [file join $work clean.rst]
    calibration $document $work
    list [regexp -all {[0-9] missed} [read_file $document]] [regexp {typed-in test set ``cap_low_offsets_both_positive.params``} [read_file $document]]
} -cleanup {
    set case_file ""
} -output {*0 missed of 99*} -match glob -result {0 1}

test calibration-missed {a 50 mV comparator offset misses every baseline, and says so} -body {
    set channel [open $typical r]
    set text [read $channel]
    close $channel
    regsub -line {^comp_offset .*$} $text {comp_offset 0.05} text
    set case_file [file join $work offset.params]
    set channel [open $case_file w]
    puts -nonewline $channel $text
    close $channel
    set document [file join $work missed.rst]
    calibration $document $work
    regexp -all {[0-9] missed} [read_file $document]
} -cleanup {
    set case_file ""
} -output {*99 missed of 99*} -match glob -result 99

test calibration-no-case {a missing parameter file fails} -body {
    set case_file [file join $work none.params]
    calibration [file join $work none.rst] $work
} -cleanup {
    set case_file ""
} -returnCodes error -match glob -result {*no readable parameter file*}

set met_log {model tt: agreement_pct=0.050386, sndr_db=60.166
row model_agreement, met on the schematic: 0.0503856 % of full scale (at most 0.1) at tt
row sndr_model, met on the schematic: 60.1661 dB (at least 60) at tt
Not a sign-off.}

test bench-log-met {the rows of a clean bench run} -body {
    bench_log_rows tt 0 $met_log
} -result {{tt model_agreement {0.0503856 % of full scale (at most 0.1)} met} {tt sndr_model {60.1661 dB (at least 60)} met}}

test bench-log-missed {a missed row still gives the parameters, and says so} -body {
    bench_log_rows ss_cold 1 {model ss_cold: agreement_pct=0.1225, sndr_db=60.712
row model_agreement, missed on the schematic: 0.122503 % of full scale (at most 0.1) at ss_cold
row sndr_model, met on the schematic: 60.7119 dB (at least 60) at ss_cold}
} -result {{ss_cold model_agreement {0.122503 % of full scale (at most 0.1)} missed} {ss_cold sndr_model {60.7119 dB (at least 60)} met}}

test bench-log-error {a failed run with every row met fails} -body {
    bench_log_rows tt 1 $met_log
} -returnCodes error -result {the model bench failed at tt}

test bench-log-no-figures {a run that printed no figures fails} -body {
    bench_log_rows tt 1 "SIGNOFF ERROR: there is no bench model"
} -returnCodes error -result {the model bench printed no figures at tt}

test bench-log-other-corner {rows of another corner fail} -body {
    bench_log_rows ff_hot 0 [string map {": agreement" ": agreement" "model tt:" "model ff_hot:"} $met_log]
} -returnCodes error -match glob -result {*judged model_agreement at tt*}

cleanupTests
