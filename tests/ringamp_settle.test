package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory ringamp_scratch]

# square clock with 2 ns edges, rising at every 500 ns
proc clock_at {t vdd} {
    set phase [expr {fmod($t, 500e-9)}]
    if {$phase < 2e-9} { return [expr {$vdd * $phase / 2e-9}] }
    if {$phase < 250e-9} { return $vdd }
    if {$phase < 252e-9} { return [expr {$vdd * (252e-9 - $phase) / 2e-9}] }
    return 0.0
}

# two cycles at rest, then +FS, -FS, +FS, -FS, each 10 mV off until it settles
proc step_at {t} {
    if {$t < 1.1e-6} { return 8 }
    return [expr {int(($t - 1.1e-6) / 500e-9) % 2 == 0 ? 16 : 0}]
}

proc settle_wave {t settle} {
    set step [step_at $t]
    set final [expr {$step == 16 ? 0.6 : ($step == 0 ? -0.6 : 0.0)}]
    set into [expr {fmod($t, 500e-9) - 251e-9}]
    set vod $final
    if {$into >= 0 && $into < $settle} { set vod [expr {$final + 0.01}] }
    list $vod [clock_at $t 1.8] $step
}

proc write_waves {name stop settle {last_step {}}} {
    set channel [open [file join $::scratch $name] w]
    for {set i 0} {$i * 1e-9 <= $stop} {incr i} {
        set t [expr {$i * 1e-9}]
        lassign [settle_wave $t $settle] vod clk step
        if {$last_step ne "" && $t > 2.6e-6} { set step $last_step }
        puts $channel [format "%.12g %.9g %.12g %.9g %.12g %.9g" $t $vod $t $clk $t $step]
    }
    close $channel
}

proc run_post {} {
    set ::env(SIGNOFF_DIR) $::scratch
    set ::env(SIGNOFF_VDD) 1.8
    exec [info nameofexecutable] [file join $::root scripts post ringamp_settle.tcl] 2>@1
}

test ringamp-settle-known {80 and 100 ns, the slower rest value is reported} -setup {
    write_waves ringamp_settle_high.dat 3.05e-6 80e-9
    write_waves ringamp_settle_low.dat 3.05e-6 100e-9
} -body {
    run_post
} -result "settle_ns = 99.94"

test ringamp-settle-not-full-scale {a last conversion at rest fails} -setup {
    write_waves ringamp_settle_high.dat 3.05e-6 80e-9
    write_waves ringamp_settle_low.dat 3.05e-6 100e-9 8
} -body {
    run_post
} -returnCodes error -match glob -result {*not a full-scale step*}

test ringamp-settle-missing {a missing record fails} -setup {
    file delete [file join $scratch ringamp_settle_low.dat]
} -body {
    run_post
} -returnCodes error -match glob -result {*ringamp_settle_low.dat*}

cleanupTests
