# a bench as set and with its numerical tolerance halved, at one corner
# usage: tclsh scripts/tolerance.tcl TABLE.rst BENCH:CORNER[:SETTING,...] ...
# The halved copy has half the deck's reltol (1e-3 where the deck sets none)
# and half the maximum step of its .tran line.

set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root signoff lomrin.toml]
set limits [file join $root signoff lomrin.limits.toml]
set argv [lassign $argv table]
if {$table eq "" || [llength $argv] == 0} {
    error "usage: tolerance.tcl TABLE.rst BENCH:CORNER\[:SETTING,...\] ..."
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# blocks of a TOML file, each starting at a line "[[...]]"
proc toml_blocks {text} {
    set blocks {}
    set current {}
    foreach line [split $text \n] {
        if {[string match {\[\[*\]\]} [string trim $line]]} {
            lappend blocks [join $current \n]
            set current {}
        }
        lappend current $line
    }
    lappend blocks [join $current \n]
    return $blocks
}

# tenth of the tightest limit of each figure
proc tenths {limits} {
    set result [dict create]
    foreach block [toml_blocks [read_file $limits]] {
        if {![regexp {\nfigure = "([\w.]+)"} $block -> figure]} continue
        if {[regexp {\nstretch = true} $block]} continue
        foreach key {max min} {
            if {[regexp "\n$key = (\[-0-9.eE\]+)" $block -> bound] && $bound != 0} {
                set tenth [expr {abs($bound) / 10.0}]
                if {![dict exists $result $figure] || $tenth < [dict get $result $figure]} {
                    dict set result $figure $tenth
                }
            }
        }
    }
    return $result
}

# deck with reltol and the maximum step halved
proc halved_deck {text} {
    set lines [split $text \n]
    set tran [lsearch -all -regexp $lines {^\.tran }]
    if {[llength $tran] != 1} {
        error "expected one .tran line, found [llength $tran]"
    }
    set index [lindex $tran 0]
    set words [lindex $lines $index]
    if {[llength $words] < 5} {
        error "the .tran line sets no maximum step: $words"
    }
    lset words 4 [format %gn [expr {[spice_seconds [lindex $words 4]] * 0.5e9}]]
    lset lines $index [join $words]
    set reltol 1e-3
    set options [lsearch -all -regexp $lines {^\.option.*\mreltol=}]
    foreach option $options {
        regexp {\mreltol=([0-9.eE+-]+)} [lindex $lines $option] -> reltol
        lset lines $option [regsub {\mreltol=[0-9.eE+-]+} [lindex $lines $option] ""]
    }
    set lines [linsert $lines $index ".option reltol=[expr {$reltol / 2.0}]"]
    return [join $lines \n]
}

proc spice_seconds {text} {
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)s?$} $text -> mantissa suffix]} {
        error "not a time: $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]
    return [expr {$mantissa * $scale}]
}

# configuration that runs one bench from another deck, with every block but
# the other benches and the faults
proc bench_config {text bench deck name} {
    set kept [list "name = \"$name\""]
    set found 0
    foreach block [toml_blocks $text] {
        if {[string match {\[\[fault\]\]*} $block]} continue
        if {[string match {\[\[bench\]\]*} $block]} {
            if {![regexp "\nname = \"$bench\"\n" $block]} continue
            set block [regsub {deck = "[^"]*"} $block "deck = \"$deck\""]
            incr found
        }
        lappend kept $block
    }
    if {$found != 1} {
        error "no bench $bench in the configuration"
    }
    return "[join $kept \n]\n"
}

# signoff sim started in the background, read to its end later
proc start_run {command} {
    return [open "|[join $command] 2>@1" r]
}

# figures of the bench line that signoff sim prints, "BENCH CORNER ...: a=1, b=2";
# it exits non-zero when a row misses, so only a missing line fails
proc run_figures {pipe bench} {
    set output [read $pipe]
    catch {close $pipe}
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp "^$bench \[^:\]*: (.*)$" $line -> list]} {
            foreach pair [split $list ,] {
                if {![regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $pair -> name value]} {
                    error "garbled figure in: $line"
                }
                dict set figures $name $value
            }
        }
    }
    if {[dict size $figures] == 0} {
        error "no figures from $bench\n[string range $output end-2000 end]"
    }
    return $figures
}

set tenth [tenths $limits]
set config_text [read_file $config]
set folder [file join $root build tolerance]
set rows {}
foreach request $argv {
    lassign [split $request :] bench corner settings
    if {![regexp "name = \"$bench\"\\s*\\ndeck = \"(\[^\"\]+)\"" $config_text -> deck]} {
        error "no deck for bench $bench"
    }
    set tag [string map {, _ = _ . p} "${bench}_${corner}_$settings"]
    set half_deck [file join build tolerance $tag.sp]
    write_file [file join $root $half_deck] [halved_deck [read_file [file join $root $deck]]]
    set half_config [file join $root build tolerance $tag.toml]
    write_file $half_config [bench_config $config_text $bench $half_deck tolerance_$tag]

    set command [list signoff sim CONFIG $bench --corner $corner --samples 0]
    foreach setting [split $settings ,] {
        if {$setting ne ""} { lappend command --at $setting }
    }
    set as_set_run [start_run [lreplace $command 2 2 $config]]
    set halved_run [start_run [lreplace $command 2 2 $half_config]]
    set as_set [run_figures $as_set_run $bench]
    set halved [run_figures $halved_run $bench]
    dict for {figure value} $as_set {
        if {![dict exists $tenth $bench.$figure]} continue
        if {![dict exists $halved $figure]} {
            error "$bench: the halved run printed no $figure"
        }
        set other [dict get $halved $figure]
        set bound [dict get $tenth $bench.$figure]
        set moved [expr {abs($other - $value)}]
        lappend rows [list $bench "$corner $settings" $figure $value $other $moved $bound \
            [expr {$moved < $bound ? "yes" : "no"}]]
    }
}

set lines {}
lappend lines "Numerical tolerance" "===================" ""
lappend lines "Generated by \`\`make tolerance\`\` (\`\`scripts/tolerance.tcl\`\`) from \`\`signoff sim\`\` runs on" \
    "the schematic, outside CI. Each bench ran once as set and once with half its" \
    "reltol and half the maximum step of its transient. The tolerance resolves its" \
    "row where the figure moved by less than a tenth of the specification's limit." ""
lappend lines ".. list-table::" "   :header-rows: 1" ""
lappend lines "   * - Bench" "     - Corner" "     - Figure" "     - As set" "     - Halved" \
    "     - Moved" "     - Tenth of limit" "     - Resolved"
foreach row $rows {
    lassign $row bench where figure value other moved bound verdict
    lappend lines "   * - $bench" "     - [string trim $where]" "     - $figure" \
        "     - [format %.4g $value]" "     - [format %.4g $other]" "     - [format %.3g $moved]" \
        "     - [format %.3g $bound]" "     - $verdict"
}
write_file $table "[join $lines \n]\n"
puts "tolerance: [llength $rows] figures compared; table in $table"
