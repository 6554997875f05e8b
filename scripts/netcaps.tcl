namespace eval netcaps {}

# a SPICE value with an optional scale suffix, in farads
proc netcaps::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$} $text -> number suffix]} {
        error "not a value: $text"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# total capacitance on each net of an extracted netlist, in farads; a capacitor between
# two nets counts on both
proc netcaps::totals {text} {
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && $logical ne {}} {
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
        } else {
            lappend logical [list $number $line]
        }
    }
    set totals [dict create]
    foreach entry $logical {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.(subckt|ends|end)\M} $line]} continue
        if {[regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} $line] || [llength $words] != 4} {
            error "line $number is not understood: $line"
        }
        lassign $words name first second text
        if {[catch {netcaps::value $text} farads]} {
            error "line $number has no value: $line"
        }
        foreach net [lsort -unique [list $first $second]] {
            dict set totals $net [expr {[dict exists $totals $net] ? [dict get $totals $net] + $farads : $farads}]
        }
    }
    return $totals
}

# table of the chosen nets in fF
proc netcaps::report {text nets} {
    set totals [netcaps::totals $text]
    set lines [list [format "%-8s %8s" net fF]]
    foreach net $nets {
        if {![dict exists $totals $net]} {
            error "net $net is not in the extraction"
        }
        lappend lines [format "%-8s %8.2f" $net [expr {1e15 * [dict get $totals $net]}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set nets [lassign $argv path]
    if {$path eq "" || $nets eq ""} {
        puts stderr "usage: tclsh scripts/netcaps.tcl EXTRACTED_SPICE NET ..."
        exit 2
    }
    if {![file exists $path]} {
        puts stderr "$path is missing: run make extract first"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {netcaps::report $text $nets} table]} {
        puts stderr "$path: $table"
        exit 1
    }
    puts $table
}
