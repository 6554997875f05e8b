source [file join [file dirname [info script]] common.tcl]

set vdd [environment SIGNOFF_VDD]
set waves [measure::read_waves [run_file stability.dat] {outp outn clk}]
set times [dict get $waves time]

set differential {}
set common {}
foreach p [dict get $waves outp] n [dict get $waves outn] {
    lappend differential [expr {$p - $n}]
    lappend common [expr {($p + $n) / 2}]
}

# last 40 ns of each phase 1 (ends at a falling clock) and phase 2 (ends at a rising one)
set ripples {}
set windows 0
foreach direction {fall rise} {
    foreach end [clock_edges $waves $vdd $direction [expr {[lindex $times 0] + 40e-9}]] {
        foreach wave [list $differential $common] {
            lappend ripples [measure::peak_to_peak $times $wave [expr {$end - 40e-9}] $end]
        }
        incr windows
    }
}
if {$windows < 2} {
    error "fewer than two phase ends in the record"
}

measure::report ripple_mv [expr {1e3 * [measure::worst $ripples]}]
