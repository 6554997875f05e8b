package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts netcaps.tcl]
source $script
set scratch [makeDirectory netcaps_scratch]

# excerpt in the form Magic extracts, with known totals: cpp 2.0 fF, cnp 2.5 fF, cbp 0.25 fF
set excerpt {* ringamp, extracted by Magic
.subckt ringamp OP VDD VSS
X0 VDD cpp OP VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87
+ ps=6.58 w=3 l=0.5
Cw0 cpp VSS 1.5e-15
Cw1 cnp cpp 0.5f
Cw2 VDD cnp 2e-15
Cw3 cbp VSS 250a
.ends ringamp
}

proc run_script {args} {
    exec [info nameofexecutable] $::script {*}$args 2>@1
}

proc write_excerpt {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test netcaps-known {coupling counts on both nets, suffixes scale} -body {
    netcaps::report $excerpt {cpp cnp cbp}
} -result "net            fF
cpp          2.00
cnp          2.50
cbp          0.25"

test netcaps-script {the script prints the same table from a file} -body {
    run_script [write_excerpt known.spice $excerpt] cpp cnp
} -result "net            fF
cpp          2.00
cnp          2.50"

test netcaps-missing-file {an extraction that is not there fails} -body {
    run_script [file join $scratch none.spice] cpp
} -returnCodes error -match glob -result {*none.spice is missing*}

test netcaps-missing-net {a net that the extraction lacks fails} -body {
    run_script [write_excerpt known.spice $excerpt] cpp cnn
} -returnCodes error -match glob -result {*net cnn is not in the extraction*}

test netcaps-short-line {a capacitor without its value fails} -body {
    run_script [write_excerpt short.spice "$excerpt\nCw4 cpp VSS\n"] cpp
} -returnCodes error -match glob -result {*line 11 is not understood: Cw4 cpp VSS*}

test netcaps-garbled-value {a value that does not parse fails} -body {
    run_script [write_excerpt value.spice [string map {1.5e-15 1.5x-15} $excerpt]] cpp
} -returnCodes error -match glob -result {*line 5 has no value: Cw0 cpp VSS 1.5x-15*}

test netcaps-other-element {an element other than a device or capacitor fails} -body {
    netcaps::totals "R0 cpp cpp.n1 12.5\n"
} -returnCodes error -result {line 1 is not understood: R0 cpp cpp.n1 12.5}

cleanupTests
