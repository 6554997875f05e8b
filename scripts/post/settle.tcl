source [file join [file dirname [info script]] common.tcl]

# full-scale conversions after the first step from rest, both rest values
set worst [full_scale_settling {settle_high.dat settle_low.dat} [environment SIGNOFF_VDD]]
measure::report settle_ns [expr {1e9 * $worst}]
