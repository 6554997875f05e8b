# the ring amplifier's testbench at the locked corners, ff_hot at 0 C and the res/cap and supply crossings
# usage: tclsh scripts/ringamp_corners.tcl RUNFOLDER TABLE.rst [JOBS [NETLIST]]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]

# name, process, supply, temperature, resistors, capacitors
set conditions {
    tt          tt 1.8  27 typical typical
    ss_cold     ss 1.62 0  high    high
    ff_hot      ff 1.98 70 low     low
    ff_hot_0c   ff 1.98 0  low     low
    ss_rc_low   ss 1.62 0  low     low
    ff_rc_high  ff 1.98 70 high    high
    ss_high_supply ss 1.98 0  high high
    ff_low_supply  ff 1.62 70 low  low
}

# figure, how the rest values combine (max, min, absmax), bound type and bound
set checks {
    settle_ns               max    max 150
    ripple_p1_mv            max    max 0.6
    ripple_p2_mv            max    max 0.6
    effective_gain          min    min 10000
    az_memory_uv            max    max 10
    gain_error_fixed_cm_pct absmax max 0.1
    ilast_p1_na             min    shown {}
    ilast_p2_na             min    shown {}
    idd_ua                  max    shown {}
}

# figures of each rest value: the log prints "rest R pF" ahead of each run's figures.
# A measure that failed keeps its last value in ngspice, so any failed line fails the log.
proc rest_figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(failed!|Error).*$} $text line]} {
        error "$path: $line"
    }
    set rests [dict create]
    set rest ""
    foreach line [split $text \n] {
        if {[regexp {^rest (\S+) pF$} $line -> rest]} {
            dict set rests $rest [dict create]
            continue
        }
        if {$rest ne "" && [regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                error "$path: $name is not a number: $value"
            }
            dict set rests $rest $name [expr {double($value)}]
        }
    }
    if {[dict size $rests] == 0} {
        error "$path: no rest value printed"
    }
    return $rests
}

# one figure over the rest values
proc combined {rests figure rule} {
    set values {}
    dict for {rest figures} $rests {
        if {![dict exists $figures $figure]} {
            error "$figure not printed at rest $rest pF"
        }
        lappend values [dict get $figures $figure]
    }
    switch $rule {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        absmax {
            set worst [lindex $values 0]
            foreach value $values {
                if {abs($value) > abs($worst)} { set worst $value }
            }
            return $worst
        }
    }
    error "unknown rule $rule"
}

# the two ripples of each phase, differential and common mode, folded into one
proc phase_ripples {rests} {
    dict for {rest figures} $rests {
        foreach phase {p1 p2} {
            set values {}
            foreach mode {dm cm} {
                set name ripple_${phase}_${mode}_mv
                if {![dict exists $figures $name]} {
                    error "$name not printed at rest $rest pF"
                }
                lappend values [dict get $figures $name]
            }
            dict set rests $rest ripple_${phase}_mv [tcl::mathfunc::max {*}$values]
        }
    }
    return $rests
}

# the last-stage nmos of each side in an extracted netlist, named as the testbench's probes need
proc last_stage_names {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || [lindex $words 5] ne "sky130_fd_pr__nfet_g5v0d10v5"} continue
        lassign $words name drain gate source
        foreach {side output} {cnp OP cnn ON} {
            if {$gate eq $side && ($drain eq $output || $source eq $output)} {
                if {[dict exists $names $side]} {
                    error "$path: more than one last-stage nmos on $side"
                }
                dict set names $side [string tolower $name]
            }
        }
    }
    foreach side {cnp cnn} {
        if {![dict exists $names $side]} {
            error "$path: no last-stage nmos on $side"
        }
    }
    return [list xs3np [dict get $names cnp] xs3nn [dict get $names cnn]]
}

if {[info script] ne $::argv0} return

lassign $argv folder table jobs netlist
if {$folder eq "" || $table eq ""} {
    error "usage: ringamp_corners.tcl RUNFOLDER TABLE.rst ?JOBS? ?NETLIST?"
}
if {$jobs eq ""} { set jobs 2 }
set models [kit_models]

set channel [open [file join $root tb ringamp_tb.sp]]
set text [read $channel]
close $channel
set source schematic
if {$netlist ne ""} {
    set netlist [file normalize $netlist]
    set source "extracted netlist [file tail $netlist]"
    set probes [last_stage_names $netlist]
    set text [string map [list ".include spice/ringamp.spice" ".include $netlist" \
        xamp.xs3np. xamp.[dict get $probes xs3np]. xamp.xs3nn. xamp.[dict get $probes xs3nn].] $text]
}
set folders {}
foreach {name process supply temperature resistors capacitors} $conditions {
    set run [file normalize [file join $folder $name]]
    file mkdir $run
    set header [corner_header $models $process $resistors $capacitors 0]
    set channel [open [file join $run run.sp] w]
    puts $channel [corner_deck $text $header $supply $temperature \
        {{^\.param vsup=1\.8$} {.param vsup=%s}} $root]
    close $channel
    lappend folders $run
}
set codes [run_decks $folders $jobs]

set rows {}
set broken 0
foreach {name process supply temperature resistors capacitors} $conditions {
    set run [file normalize [file join $folder $name]]
    set row [list $name]
    set misses {}
    set missing 0
    if {[dict get $codes $run] ne "0"} {
        lappend misses "ngspice exit [dict get $codes $run]"
    } elseif {[catch {phase_ripples [rest_figures [file join $run run.log]]} rests]} {
        lappend misses $rests
    } else {
        foreach {figure rule kind bound} $checks {
            if {[catch {combined $rests $figure $rule} value]} {
                lappend misses $value
                lappend row -
                set missing 1
                continue
            }
            lappend row [format %.4g $value]
            if {($kind eq "max" && abs($value) > $bound) || ($kind eq "min" && $value < $bound)} {
                lappend misses "$figure [format %.4g $value] against $kind $bound"
            }
        }
    }
    if {[llength $row] == 1} {
        set row [concat $row [lrepeat [expr {[llength $checks] / 4}] -]]
        set missing 1
    }
    incr broken $missing
    lappend row [expr {[llength $misses] ? [join $misses {; }] : "meets every goal"}]
    lappend rows $row
}

set headings {Condition "Settling (ns)" "Ripple, phase 1 (mV)" "Ripple, phase 2 (mV)" "Effective gain"
    "End-of-phase-1 input, after +FS against -FS (uV)" "Gain error, summing-node shift removed (%)"
    "Last stage, end of phase 1 (nA)" "Last stage, end of phase 2 (nA)" "Supply (uA)" Result}
set channel [open $table w]
puts $channel "Ring amplifier at its corners"
puts $channel "============================="
puts $channel ""
puts $channel "Generated by \`\`make ringamp-corners\`\` (\`\`scripts/ringamp_corners.tcl\`\`) from"
puts $channel "\`\`tb/ringamp_tb.sp\`\` (bias, ring amplifier and auto-zero network with a bench"
puts $channel "sensor and no servo), outside CI, with the ring amplifier as $source."
puts $channel "Each figure is the worse of the"
puts $channel "two rest values, 1.6 and 2.4 pF. The last stage's current is the smaller one."
puts $channel "The goals are the settling and stability limits of the specification, 80 dB"
puts $channel "of effective gain, 10 uV of auto-zero memory and 0.1 % of gain error."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Condition"
puts $channel "     - Models, supply, temperature"
foreach {name process supply temperature resistors capacitors} $conditions {
    puts $channel "   * - $name"
    puts $channel "     - $process, res $resistors, cap $capacitors, $supply V, $temperature C"
}
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
foreach row [concat [list $headings] $rows] {
    set bullet "   * - "
    foreach cell $row {
        puts $channel "$bullet$cell"
        set bullet "     - "
    }
}
close $channel
foreach row $rows { puts [join $row " | "] }
puts "ring amplifier corners: [llength $rows] runs, $broken failed to run or left a figure out; table in $table"
exit [expr {$broken > 0}]
