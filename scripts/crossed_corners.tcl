# block testbenches at the crossings of the specification's ranges
# usage: tclsh scripts/crossed_corners.tcl RUNFOLDER TABLE.rst [JOBS]

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv folder table jobs
if {$folder eq "" || $table eq ""} {
    error "usage: crossed_corners.tcl RUNFOLDER TABLE.rst ?JOBS?"
}
if {$jobs eq ""} { set jobs 2 }
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]

# name, process, supply, temperature, resistors, capacitors
set crossings {
    ss_cold_high_supply ss 1.98 0 high high
    ff_hot_low_supply ff 1.62 70 low low
    ss_rc_low ss 1.62 0 low low
    ff_rc_high ff 1.98 70 high high
}

# Each bench names its supply line and the checks that judge it. A check is
# figure, bound type (max, min, or shown for a figure that is only printed)
# and bound, with the document it comes from.
set benches {
    ringamp_tb {
        blocks "ringamp, autozero, bias"
        supply {{^\.param vsup=1\.8$} {.param vsup=%s}}
        checks {
            {settle_ns max 150 "settling row of the specification"}
            {ripple_mv max 0.6 "stability row of the specification"}
        }
    }
    front_tb {
        blocks "caldac, excitation, cmservo, hold"
        supply {{^\.param vdd=1\.8 vcm=0\.9$} {.param vdd=%s vcm=0.9}}
        checks {
            {cm_settle_cycles_1p6 max 8 "start-up row, 4 us of the specification"}
            {cm_settle_cycles_2p4 max 8 "start-up row, 4 us of the specification"}
            {lsb_step_mv shown {} "array step on the ideal feedback capacitor of the testbench"}
        }
    }
    comparator_tb {
        blocks "comparator"
        supply {{^\.param supply=1\.8 vcm=0\.9$} {.param supply=%s vcm=0.9}
                {^let supply_value = 1\.8$} {let supply_value = %s}}
        checks {
            {offset_sigma_mv max 1.5 "comparator offset sigma, architecture"}
            {decision_10mv_ns max 250 "decision before the next rising clock edge"}
        }
    }
    phases_tb {
        blocks "phases"
        supply {{^\.param supply=1\.8$} {.param supply=%s}}
        checks {
            {gap_12_ns min 2 "non-overlap gap, architecture"}
            {gap_21_ns min 2 "non-overlap gap, architecture"}
            {early_1_ns min 1 "early edge lead, architecture"}
            {early_2_ns min 1 "early edge lead, architecture"}
            {parked_errors max 0 "clock parked in power-down"}
        }
    }
}

# kit header for one crossing, with mismatch where the bench asks for it
proc corner_header {models process resistors capacitors mismatch} {
    set lines [list "* crossed corner: $process, res $resistors, cap $capacitors"]
    lappend lines ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
    foreach name [list parameters_fet_$process parameters_res_$resistors parameters_cap_$capacitors \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $models/continuous/$name.spice"
    }
    lappend lines ".include $models/corners/$process.spice" \
        ".include $models/corners/$process/specialized_cells.spice" \
        ".include $models/rescap/res_${resistors}__cap_${capacitors}.spice" \
        ".include $models/rescap/res_${resistors}__cap_${capacitors}__lin.spice"
    return [join $lines \n]
}

# copy of a bench: whole lines replaced where each is found exactly once, and
# the project's includes made absolute
proc crossed_deck {text header supply temperature replacements root} {
    set lines [split $text \n]
    if {[llength [lsearch -all -regexp $lines {^\.temp }]] == 0} {
        set header "$header\n.temp 27"
    }
    set rules [list {^\.lib "\$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice" tt(_mm)?$} $header \
        {^\.temp 27$} ".temp $temperature"]
    foreach {pattern format} $replacements {
        lappend rules $pattern [string map [list %s $supply] $format]
    }
    foreach {pattern replacement} $rules {
        set lines [split [join $lines \n] \n]
        set found [lsearch -all -regexp $lines $pattern]
        if {[llength $found] != 1} {
            error "pattern $pattern found [llength $found] times"
        }
        lset lines [lindex $found 0] $replacement
    }
    set includes [lsearch -all -regexp $lines {^\.include spice/}]
    if {[llength $includes] == 0} {
        error "no include of the project's cells"
    }
    foreach index $includes {
        lset lines $index [regsub {^\.include spice/} [lindex $lines $index] ".include $root/spice/"]
    }
    return [join $lines \n]
}

# "name = value" lines of a log
proc log_figures {path} {
    set figures [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

# decks
file mkdir $folder
set runs {}
foreach {bench setup} $benches {
    set source [file join $root tb $bench.sp]
    set channel [open $source]
    set text [read $channel]
    close $channel
    set mismatch [regexp -line {^\.lib .* tt_mm$} $text]
    foreach {name process supply temperature resistors capacitors} $crossings {
        set header [corner_header $models $process $resistors $capacitors $mismatch]
        set run [file join $folder ${bench}_$name]
        file mkdir $run
        set channel [open [file join $run run.sp] w]
        puts $channel [crossed_deck $text $header $supply $temperature [dict get $setup supply] $root]
        close $channel
        lappend runs [list $bench $name $run]
    }
}

# a few ngspice runs at a time, each in its own folder
set pending $runs
set running 0
array set status {}
proc start_next {} {
    global pending running status
    if {[llength $pending] == 0} return
    set pending [lassign $pending job]
    lassign $job bench name run
    set pipe [open "|sh -c {cd $run && ngspice -b run.sp > run.log 2>&1; echo \$?}" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $pipe $run]
    incr running
}
proc finish {pipe run} {
    global running status
    set text [read $pipe]
    if {![eof $pipe]} {
        append status($run) $text
        return
    }
    append status($run) $text
    catch {close $pipe}
    incr running -1
    start_next
    if {$running == 0} { set ::all_done 1 }
}
for {set i 0} {$i < $jobs} {incr i} { start_next }
if {$running > 0} { vwait ::all_done }

# table
set rows {}
set broken 0
foreach job $runs {
    lassign $job bench name run
    set setup [dict get $benches $bench]
    set code [string trim $status($run)]
    set figures [log_figures [file join $run run.log]]
    set shown {}
    set misses {}
    foreach check [dict get $setup checks] {
        lassign $check figure kind bound source
        if {![dict exists $figures $figure]} {
            lappend misses "$figure not printed"
            continue
        }
        set value [dict get $figures $figure]
        if {[lsearch -exact $shown "$figure [format %.4g $value]"] < 0} {
            lappend shown "$figure [format %.4g $value]"
        }
        if {($kind eq "max" && $value > $bound) || ($kind eq "min" && $value < $bound)} {
            lappend misses "$figure [format %.4g $value] against $kind $bound ($source)"
        }
    }
    if {$code ne "0" || [llength $shown] == 0} {
        set verdict "run failed (exit $code)"
        incr broken
    } elseif {[llength $misses] > 0} {
        set verdict "misses: [join $misses {; }]"
    } else {
        set verdict "works"
    }
    lappend rows [list $bench [dict get $setup blocks] $name [join $shown ", "] $verdict]
}

set channel [open $table w]
puts $channel "Crossed corners"
puts $channel "==============="
puts $channel ""
puts $channel "Generated by \`\`make crossed\`\` (\`\`scripts/crossed_corners.tcl\`\`) from the block"
puts $channel "testbenches in \`\`tb/\`\`, on the schematic, outside CI. Each crossing takes the"
puts $channel "kit's process, resistor and capacitor models as named, with the supply and"
puts $channel "temperature given. The locked corners are not changed by these runs."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Crossing"
puts $channel "     - Models, supply, temperature"
foreach {name process supply temperature resistors capacitors} $crossings {
    puts $channel "   * - $name"
    puts $channel "     - $process, res $resistors, cap $capacitors, $supply V, $temperature C"
}
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Testbench"
puts $channel "     - Blocks"
puts $channel "     - Crossing"
puts $channel "     - Figures"
puts $channel "     - Result"
foreach row $rows {
    lassign $row bench blocks name shown verdict
    puts $channel "   * - $bench"
    puts $channel "     - $blocks"
    puts $channel "     - $name"
    puts $channel "     - $shown"
    puts $channel "     - $verdict"
}
close $channel
puts "crossed corners: [llength $rows] runs, $broken failed to run; table in $table"
exit [expr {$broken > 0}]
