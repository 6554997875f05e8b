namespace eval gl_netlist {
    variable supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
}

# ports and device presence of each subcircuit in the kit's cell SPICE
proc gl_netlist::kit_cells {text} {
    set cells [dict create]
    set name ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> cell ports]} {
            set name $cell
            dict set cells $name ports [lsearch -all -inline -not -glob $ports *=*]
            dict set cells $name devices 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp -nocase {^[xmrcdq]} $line]} {
            dict set cells $name devices 1
        }
    }
    return $cells
}

# tokens of a structural Verilog netlist, comments removed
proc gl_netlist::tokens {text} {
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.=]|\S}
    set tokens [regexp -all -inline $pattern $text]
    foreach token $tokens {
        if {![regexp {^(\\\S+|[A-Za-z_0-9].*|[()\[\]:;,.=])$} $token]} {
            error "unexpected '$token' in the netlist"
        }
    }
    return $tokens
}

# a net reference at index i: name, name[bit] or nothing; returns {net next}
proc gl_netlist::reference {tokens i} {
    set token [lindex $tokens $i]
    if {[regexp {^\d+'} $token]} {
        error "constant $token in the netlist: the flow ties constants with cells"
    }
    if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token]} {
        return [list "" $i]
    }
    set name [string trimleft $token \\]
    incr i
    if {[lindex $tokens $i] eq "\["} {
        set bit [lindex $tokens [expr {$i + 1}]]
        if {![string is digit -strict $bit] || [lindex $tokens [expr {$i + 2}]] ne "\]"} {
            error "bad bit select after $name"
        }
        append name "\[$bit\]"
        incr i 3
    }
    return [list $name $i]
}

# module name, ports in order (buses expanded, msb first), instances and assigns
proc gl_netlist::parse {text} {
    set tokens [gl_netlist::tokens $text]
    set module ""
    set ports {}
    set instances {}
    set assigns {}
    set statement {}
    foreach token $tokens {
        if {$token eq "endmodule"} {
            break
        }
        if {$token ne ";"} {
            lappend statement $token
            continue
        }
        set keyword [lindex $statement 0]
        switch -- $keyword {
            module {
                set module [lindex $statement 1]
            }
            input - output - inout - wire {
                set rest [lrange $statement 1 end]
                set range {}
                if {[lindex $rest 0] eq "\["} {
                    lassign [lrange $rest 1 4] msb colon lsb close
                    if {$colon ne ":" || $close ne "\]" || ![string is digit -strict $msb] || ![string is digit -strict $lsb]} {
                        error "bad range in '$statement'"
                    }
                    set range [list $msb $lsb]
                    set rest [lrange $rest 5 end]
                }
                foreach name $rest {
                    if {$name eq ","} {
                        continue
                    }
                    set name [string trimleft $name \\]
                    if {$keyword eq "wire"} {
                        continue
                    }
                    if {$range eq ""} {
                        lappend ports $name
                    } else {
                        lassign $range msb lsb
                        set step [expr {$msb >= $lsb ? -1 : 1}]
                        for {set bit $msb} {1} {incr bit $step} {
                            lappend ports "$name\[$bit\]"
                            if {$bit == $lsb} {
                                break
                            }
                        }
                    }
                }
            }
            assign {
                lassign [gl_netlist::reference $statement 1] left i
                if {$left eq "" || [lindex $statement $i] ne "="} {
                    error "bad assign '$statement'"
                }
                lassign [gl_netlist::reference $statement [incr i]] right i
                if {$right eq "" || $i != [llength $statement]} {
                    error "bad assign '$statement'"
                }
                lappend assigns $left $right
            }
            default {
                set cell [string trimleft $keyword \\]
                set name [string trimleft [lindex $statement 1] \\]
                if {[lindex $statement 2] ne "("} {
                    error "unknown statement '$statement'"
                }
                set pins [dict create]
                set i 3
                while {[lindex $statement $i] eq "."} {
                    set pin [lindex $statement [incr i]]
                    if {[lindex $statement [incr i]] ne "("} {
                        error "bad connection of $name.$pin"
                    }
                    lassign [gl_netlist::reference $statement [incr i]] net i
                    if {[lindex $statement $i] ne ")"} {
                        error "bad connection of $name.$pin"
                    }
                    if {$net ne ""} {
                        dict set pins $pin $net
                    }
                    incr i
                    if {[lindex $statement $i] eq ","} {
                        incr i
                    }
                }
                if {[lindex $statement $i] ne ")" || $i != [llength $statement] - 1} {
                    error "instance $name is not written by name"
                }
                lappend instances [list $cell $name $pins]
            }
        }
        set statement {}
    }
    if {$module eq ""} {
        error "no module in the netlist"
    }
    if {[llength $statement] > 0} {
        error "statement without its semicolon: '$statement'"
    }
    return [dict create module $module ports $ports instances $instances assigns $assigns]
}

# total capacitance of each routed net in a SPEF file, in fF
proc gl_netlist::wire_caps {text} {
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$} $text -> scale unit]} {
        error "no *C_UNIT of PF or FF in the SPEF"
    }
    set factor [expr {$scale * ($unit eq "PF" ? 1000.0 : 1.0)}]
    set names [dict create]
    foreach {line index name} [regexp -all -inline -line {^\*(\d+)\s+(\S+)\s*$} $text] {
        dict set names "*$index" $name
    }
    set caps [dict create]
    foreach {line reference total} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $text] {
        if {[dict exists $names $reference]} {
            set reference [dict get $names $reference]
        } elseif {[string index $reference 0] eq "*"} {
            error "net $reference is not in the SPEF's name map"
        }
        if {![string is double -strict $total] || $total < 0} {
            error "net $reference has the capacitance '$total'"
        }
        dict set caps [string map {\\ ""} $reference] [expr {$total * $factor}]
    }
    if {[dict size $caps] == 0} {
        error "no *D_NET in the SPEF"
    }
    return $caps
}

# a SPICE name for a Verilog net or instance
proc gl_netlist::node {name} {
    regsub -all {\[(\d+)\]} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# the node of a net, which no other net may share in ngspice's lower case
proc gl_netlist::net_node {nets_name net} {
    upvar $nets_name nets
    set node [gl_netlist::node $net]
    set key [string tolower $node]
    if {[dict exists $nets $key] && [dict get $nets $key] ne $net} {
        error "nets [dict get $nets $key] and $net both map to node $node"
    }
    dict set nets $key $net
    return $node
}

# the subcircuit text; ports is the wanted order of the module's ports and
# caps the wiring capacitance of each net in fF
proc gl_netlist::spice {verilog kit caps subckt ports header} {
    variable supplies
    set design [gl_netlist::parse $verilog]
    set cells [gl_netlist::kit_cells $kit]
    if {[lsort [dict get $design ports]] ne [lsort $ports]} {
        error "the netlist's ports [dict get $design ports] are not [join $ports]"
    }

    # assigned nets join their right-hand side
    set alias [dict create]
    foreach {left right} [dict get $design assigns] {
        dict set alias $right $left
    }
    foreach port $ports {
        if {[dict exists $alias $port]} {
            error "port $port is assigned from another port"
        }
    }

    set used [dict create]
    set nets [dict create]
    set lines {}
    set dropped 0
    foreach instance [lsort -index 1 -dictionary [dict get $design instances]] {
        lassign $instance cell name pins
        if {![dict exists $cells $cell]} {
            error "cell $cell of $name is not in the kit's SPICE"
        }
        if {![dict get $cells $cell devices]} {
            incr dropped
            continue
        }
        set nodes {}
        foreach pin [dict get $cells $cell ports] {
            if {[dict exists $pins $pin]} {
                set net [dict get $pins $pin]
                while {[dict exists $alias $net]} {
                    set net [dict get $alias $net]
                }
                lappend nodes [gl_netlist::net_node nets $net]
                dict unset pins $pin
            } elseif {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } else {
                lappend nodes [gl_netlist::net_node nets "${name}_$pin"]
            }
        }
        if {[dict size $pins] > 0} {
            error "$name connects [dict keys $pins], which $cell does not have"
        }
        set element [string tolower "x[gl_netlist::node $name]"]
        if {[dict exists $used $element]} {
            error "two instances map to $element"
        }
        dict set used $element 1
        lappend lines "$element [join $nodes] $cell"
    }

    set names {}
    foreach port $ports {
        lappend names [gl_netlist::net_node nets $port]
    }

    # each routed net's wiring to VSS
    set wire_nodes [dict create]
    dict for {net cap} $caps {
        while {[dict exists $alias $net]} {
            set net [dict get $alias $net]
        }
        set node [gl_netlist::node $net]
        if {![dict exists $nets [string tolower $node]]} {
            error "routed net $net is on no cell of the netlist"
        }
        dict incr wire_nodes $node 0
        dict set wire_nodes $node [expr {[dict get $wire_nodes $node] + $cap}]
    }
    set wiring {}
    foreach node [lsort -dictionary [dict keys $wire_nodes]] {
        set element [string tolower "c$node"]
        if {[dict exists $used $element]} {
            error "two elements map to $element"
        }
        dict set used $element 1
        lappend wiring [format "%s %s VSS %.2ff" $element $node [dict get $wire_nodes $node]]
    }

    set text "$header\n"
    append text "* [llength $lines] kit cells and the routed wiring capacitance of [llength $wiring] nets;\n"
    append text "* $dropped tap and fill cells without devices left out\n"
    append text ".subckt $subckt VDD VSS [join $names]\n"
    append text "[join $lines \n]\n"
    append text "[join $wiring \n]\n"
    append text ".ends $subckt\n"
    return $text
}

proc gl_netlist::file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the sequencer's netlist with the kit's hd cells and the port order of the RTL
proc gl_netlist::sequencer {verilog_path spef_path} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set caps [gl_netlist::wire_caps [gl_netlist::file_text $spef_path]]
    set ports {clk rst_n pd comp code[5] code[4] code[3] code[2] code[1] code[0] hs trk done}
    set header "* generated by make gl-netlist from the routed sequencer of make flow"
    return [gl_netlist::spice [gl_netlist::file_text $verilog_path] [gl_netlist::file_text $kit] $caps lomrin_ctrl_gl $ports $header]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv verilog_path spef_path spice_path
    if {$spice_path eq ""} {
        puts stderr "usage: tclsh scripts/gl_netlist.tcl VERILOG SPEF SPICE"
        exit 2
    }
    foreach path [list $verilog_path $spef_path] {
        if {![file exists $path]} {
            puts stderr "$path is missing: run make flow first"
            exit 1
        }
    }
    set channel [open $spice_path w]
    puts -nonewline $channel [gl_netlist::sequencer $verilog_path $spef_path]
    close $channel
}
