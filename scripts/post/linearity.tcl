source [file join [file dirname [info script]] common.tcl]

set vdd [environment SIGNOFF_VDD]
set vcm [environment SIGNOFF_VCM]
set waves [measure::read_waves [run_file linearity.dat] {vod clk step iref}]

# last conversion at each of the 17 steps
foreach conversion [conversions $waves $vdd] {
    lassign $conversion edge value held
    set step [expr {round($value)}]
    if {abs($value - $step) < 0.01} {
        set sample($step) $held
    }
}
set steps {}
set outputs {}
for {set step 0} {$step <= 16} {incr step} {
    if {![info exists sample($step)]} {
        error "no conversion at step $step"
    }
    lappend steps $step
    lappend outputs $sample($step)
}

# each step is 50 fF per side
lassign [measure::endpoint_line $steps $outputs] slope deviation
set ideal [expr {2 * 50e-15 * $vcm / [reference_capacitance $waves]}]

measure::report inl_pct [expr {100 * $deviation / 0.6}]
measure::report gain_error_pct [expr {100 * abs($slope / $ideal - 1)}]
