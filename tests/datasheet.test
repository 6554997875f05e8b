package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory datasheet_scratch]

proc table {text} {
    set values [file join $::scratch values.csv]
    set channel [open $values w]
    puts -nonewline $channel $text
    close $channel
    set output [file join $::scratch results.rst]
    exec [info nameofexecutable] [file join $::root scripts datasheet.tcl] $values $output "run a" 2>@1
    set channel [open $output]
    set result [read $channel]
    close $channel
    return $result
}

set header "row,where,value,unit,netlist\n"

test range-both-orders {the range of a corner is the same whichever value comes first} -body {
    set first [table "${header}settling,tt sensor=1.6p,120,ns,schematic\nsettling,tt sensor=2.4p,140,ns,schematic\n"]
    set second [table "${header}settling,tt sensor=2.4p,140,ns,schematic\nsettling,tt sensor=1.6p,120,ns,schematic\n"]
    list [string match "*- 120 to 140*" $first] [string equal $first $second]
} -result {1 1}

test corners-apart {corners are kept apart and a missing one says so} -body {
    set text [table "${header}settling,ss_cold,130,ns,schematic\nsettling,tt,90,ns,schematic\n"]
    regexp {tt\n     - ss_cold\n     - ff_hot\n     - Netlist\n   \* - settling\n     - ns\n     - 90\n     - 130\n     - not run} $text
} -result 1

test garbled {a value that is not a number fails} -body {
    table "${header}settling,tt,fast,ns,schematic\n"
} -returnCodes error -match glob -result {*not a number*}

test missing {a missing file fails} -body {
    exec [info nameofexecutable] [file join $root scripts datasheet.tcl] [file join $scratch none.csv] [file join $scratch out.rst] run 2>@1
} -returnCodes error -match glob -result {*no values file*}

cleanupTests
