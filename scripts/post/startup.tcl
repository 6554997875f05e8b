source [file join [file dirname [info script]] common.tcl]

set vdd [environment SIGNOFF_VDD]
set waves [measure::read_waves [run_file startup.dat] {vod common clk pd}]
set times [dict get $waves time]
set release [measure::crossing $times [dict get $waves pd] [expr {$vdd / 2}] fall]
set entry [measure::crossing $times [dict get $waves pd] [expr {$vdd / 2}] rise]

# ready at the end of the first conversion after which every held sample stays
# within 0.6 mV and every summing-node common mode within 1.8 mV of the last one
proc ready_time {waves vdd start stop} {
    set times [dict get $waves time]
    set samples {}
    foreach edge [clock_edges $waves $vdd rise [expr {$start + 10e-9}]] {
        if {$edge + 200e-9 > $stop} break
        lappend samples [list $edge \
            [measure::value_at $times [dict get $waves vod] [expr {$edge + 200e-9}]] \
            [measure::value_at $times [dict get $waves common] [expr {$edge - 2e-9}]]]
    }
    if {[llength $samples] < 4} {
        error "fewer than four conversions between $start and $stop"
    }
    lassign [lindex $samples end] edge final_output final_common
    set ready [lindex $samples end 0]
    foreach sample [lreverse $samples] {
        lassign $sample edge output common
        if {abs($output - $final_output) > 0.6e-3 || abs($common - $final_common) > 1.8e-3} break
        set ready $edge
    }
    return [expr {$ready - $start}]
}

set from_ramp [ready_time $waves $vdd 0 $entry]
set from_release [ready_time $waves $vdd $release [lindex $times end]]
measure::report ready_ns [expr {1e9 * [measure::worst [list $from_ramp $from_release]]}]
