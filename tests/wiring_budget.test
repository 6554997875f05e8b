package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory wiring_scratch]
set argv0 tests
source [file join $root scripts wiring_budget.tcl]

set netlist ".subckt ringamp IP IN OP ON VSS\nxs2pp cpp xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1\nxs2np cnp xp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5\n.ends ringamp\n"

proc write_values {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test wiring-capacitors {one capacitor on each node, right after the subcircuit line} -body {
    lrange [split [loaded_netlist $netlist {cpp cnp} 4] \n] 0 2
} -result {{.subckt ringamp IP IN OP ON VSS} {cwirecpp cpp VSS 4f} {cwirecnp cnp VSS 4f}}

test wiring-missing-node {a node that the netlist lacks fails} -body {
    loaded_netlist $netlist {cpp cbp} 4
} -returnCodes error -result {node cbp is not in the netlist}

test wiring-no-subcircuit {a netlist without the ring amplifier fails} -body {
    loaded_netlist "* nothing\n" {cpp} 4
} -returnCodes error -result {no ringamp subcircuit}

test wiring-settling {the row at the corner asked for} -body {
    settling [write_values a.csv "row,where,value,unit,netlist\nringamp_settling,tt,80.5,ns,schematic\nringamp_settling,ss_cold,96.3126,ns,schematic\n"] ss_cold
} -result 96.3126

test wiring-other-corner {a run at another corner fails} -body {
    settling [write_values b.csv "row,where,value,unit,netlist\nringamp_settling,tt,80.5,ns,schematic\n"] ss_cold
} -returnCodes error -match glob -result {*no ringamp_settling row at ss_cold}

test wiring-garbled {a garbled value fails} -body {
    settling [write_values c.csv "row,where,value,unit,netlist\nringamp_settling,ss_cold,n/a,ns,schematic\n"] ss_cold
} -returnCodes error -match glob -result {*unparsed row*}

test wiring-missing-file {a missing values file fails} -body {
    settling [file join $scratch none.csv] ss_cold
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
