source [file join [file dirname [info script]] common.tcl]

# full-scale conversions that follow one of the other sign, both rest values
set worst [full_scale_settling {ringamp_settle_high.dat ringamp_settle_low.dat} [environment SIGNOFF_VDD]]
measure::report settle_ns [expr {1e9 * $worst}]
