# kit model sets and deck copies for plain-ngspice runs at named corners

# the kit's combined model folder, from PDK_ROOT
proc kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# kit header for one process, resistor and capacitor corner, with mismatch where asked
proc corner_header {models process resistors capacitors mismatch} {
    set names [dict create typical nom high high low low]
    set lines [list "* corner: $process, res $resistors, cap $capacitors"]
    lappend lines ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
    foreach name [list parameters_fet_$process parameters_res_[dict get $names $resistors] \
            parameters_cap_[dict get $names $capacitors] \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $models/continuous/$name.spice"
    }
    lappend lines ".include $models/corners/$process.spice" \
        ".include $models/corners/$process/specialized_cells.spice" \
        ".include $models/rescap/res_${resistors}__cap_${capacitors}.spice" \
        ".include $models/rescap/res_${resistors}__cap_${capacitors}__lin.spice"
    return [join $lines \n]
}

# copy of a deck: whole lines replaced where each is found exactly once, and
# the project's includes made absolute
proc corner_deck {text header supply temperature replacements root} {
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

# a few ngspice runs at a time, each "cd FOLDER && ngspice -b run.sp > run.log";
# returns a dict of folder and exit code
proc run_decks {folders jobs} {
    set ::corner_runs(pending) $folders
    set ::corner_runs(running) 0
    set ::corner_runs(codes) [dict create]
    for {set i 0} {$i < $jobs} {incr i} { start_deck }
    if {$::corner_runs(running) > 0} { vwait ::corner_runs(done) }
    return $::corner_runs(codes)
}

proc start_deck {} {
    if {[llength $::corner_runs(pending)] == 0} return
    set ::corner_runs(pending) [lassign $::corner_runs(pending) folder]
    set pipe [open "|sh -c {cd $folder && ngspice -b run.sp > run.log 2>&1; echo \$?}" r]
    fconfigure $pipe -blocking 0
    set ::corner_runs(out,$folder) ""
    fileevent $pipe readable [list finish_deck $pipe $folder]
    incr ::corner_runs(running)
}

proc finish_deck {pipe folder} {
    append ::corner_runs(out,$folder) [read $pipe]
    if {![eof $pipe]} return
    catch {close $pipe}
    dict set ::corner_runs(codes) $folder [string trim $::corner_runs(out,$folder)]
    incr ::corner_runs(running) -1
    start_deck
    if {$::corner_runs(running) == 0} { set ::corner_runs(done) 1 }
}
