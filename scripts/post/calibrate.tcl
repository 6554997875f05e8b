source [file join [file dirname [info script]] common.tcl]

set vdd [environment SIGNOFF_VDD]
set vcm [environment SIGNOFF_VCM]
set waves [measure::read_waves [run_file calibrate.dat] {vod clk done reset step iref}]
set times [dict get $waves time]

# cycles from reset release to done
set release [measure::crossing $times [dict get $waves reset] [expr {$vdd / 2}] rise]
set done [measure::crossing $times [dict get $waves done] [expr {$vdd / 2}] rise $release]
set cycles [llength [clock_edges $waves $vdd rise $release]]
set cycles [expr {$cycles - [llength [clock_edges $waves $vdd rise $done]]}]

# first conversions after done at rest, +FS and -FS
foreach {label step} {rest 8 high 16 low 0} {
    foreach conversion [conversions $waves $vdd $done] {
        lassign $conversion edge value held
        if {abs($value - $step) < 0.01 && ![info exists sample($label)]} {
            set sample($label) $held
        }
    }
    if {![info exists sample($label)]} {
        error "no conversion at step $step after done"
    }
}

# ideal full scale against the kit MIM at this corner
set ideal [expr {2 * 0.4e-12 * $vcm / [reference_capacitance $waves]}]
set errors [list [expr {$sample(high) - $ideal}] [expr {$sample(low) + $ideal}]]

measure::report done_cycles $cycles
measure::report residual_pct [expr {100 * abs($sample(rest)) / 0.6}]
measure::report fs_error_pct [expr {100 * [measure::worst $errors] / 0.6}]
