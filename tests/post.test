package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory post_scratch]

# square clock with 2 ns edges, rising at every 500 ns
proc clock_at {t vdd} {
    set phase [expr {fmod($t, 500e-9)}]
    if {$phase < 2e-9} { return [expr {$vdd * $phase / 2e-9}] }
    if {$phase < 250e-9} { return $vdd }
    if {$phase < 252e-9} { return [expr {$vdd * (252e-9 - $phase) / 2e-9}] }
    return 0.0
}

proc write_waves {name stop script} {
    set channel [open [file join $::scratch $name] w]
    for {set i 0} {$i * 1e-9 <= $stop} {incr i} {
        set t [expr {$i * 1e-9}]
        set line {}
        foreach value [uplevel 1 [list apply [list t $script] $t]] {
            append line [format "%.12g %.9g " $t $value]
        }
        puts $channel $line
    }
    close $channel
}

proc run_post {bench} {
    set env(SIGNOFF_DIR) $::scratch
    set ::env(SIGNOFF_DIR) $::scratch
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_VCM) 0.9
    exec [info nameofexecutable] [file join $::root scripts post $bench.tcl] 2>@1
}

# held calibration samples: 12 mV at rest, +6 mV and -12 mV off full scale
proc calibrate_wave {t} {
    set done [expr {$t > 15.505e-6 ? 1.8 : 0.0}]
    set reset [expr {$t > 1.101e-6 ? 1.8 : 0.0}]
    set step [expr {$t < 16.1e-6 ? 8 : ($t < 16.6e-6 ? 16 : 0)}]
    set vod 0.0
    if {$t >= 16.0e-6 && $t < 16.25e-6} { set vod 0.012 }
    if {$t >= 16.5e-6 && $t < 16.75e-6} { set vod 0.606 }
    if {$t >= 17.0e-6 && $t < 17.25e-6} { set vod -0.612 }
    list $vod [clock_at $t 1.8] $done $reset $step 1.2e-6
}

test calibrate-known {29 cycles, residual 2 %, worst full-scale error 2 %} -setup {
    write_waves calibrate.dat 17.3e-6 {calibrate_wave $t}
} -body {
    run_post calibrate
} -result "done_cycles = 29\nresidual_pct = 2\nfs_error_pct = 2"

test calibrate-missing {a missing record fails} -setup {
    file delete [file join $scratch calibrate.dat]
} -body {
    run_post calibrate
} -returnCodes error -match glob -result {*no waveform file*}

# 17 steps, slope 0.1 % above the ideal 75 mV a step, 0.3 mV bump at step 5
proc linearity_wave {t} {
    set edge [expr {int(($t + 400e-9) / 500e-9)}]
    set step [expr {$edge >= 1 && $edge <= 17 ? $edge - 1 : 8}]
    set held [expr {int($t / 500e-9)}]
    set vod 0.0
    if {$held >= 1 && $held <= 17 && fmod($t, 500e-9) < 250e-9} {
        set k [expr {$held - 1}]
        set vod [expr {0.075 * 1.001 * ($k - 8) + ($k == 5 ? 0.3e-3 : 0.0)}]
    }
    list $vod [clock_at $t 1.8] $step 1.2e-6
}

test linearity-known {INL 0.05 % and gain error 0.1 %} -setup {
    write_waves linearity.dat 9.2e-6 {linearity_wave $t}
} -body {
    run_post linearity
} -result "inl_pct = 0.05\ngain_error_pct = 0.1"

test linearity-garbled {a garbled record fails} -setup {
    set channel [open [file join $scratch linearity.dat] a]
    puts $channel "1e-6 nan 1e-6 0 1e-6 8 1e-6 1.2e-6"
    close $channel
} -body {
    run_post linearity
} -returnCodes error -match glob -result {*not a number*}

# frozen total 300 uV, autozero switches 240 uV of it (144 and 192 uV), so the
# amplifier adds 180 uV again at the hold instant; sub-terms and other cells
# are listed too and must not be summed
proc write_noise {frozen contributions {feedback 1.2e-12}} {
    set channel [open [file join $::scratch noise.values] w]
    puts $channel "frozen = $frozen"
    close $channel
    set channel [open [file join $::scratch noise.gains] w]
    puts $channel "feedback = $feedback\nreference = 2e-12\nunit = 8.5e-15\nstorage = 1e-12\ngain_input = 6.0"
    close $channel
    set channel [open [file join $::scratch noise.contributions] w]
    puts $channel $contributions
    close $channel
}
set contributions [join {
    "onoise_total = 3.000000e-04"
    "onoise_total.m.xdut.xaz.xazp2n.msky130_fd_pr__nfet_01v8_lvt = 1.440000e-04"
    "onoise_total.m.xdut.xaz.xazp2n.msky130_fd_pr__nfet_01v8_lvt.id = 1.400000e-04"
    "onoise_total.m.xdut.xaz.xlapn.msky130_fd_pr__nfet_01v8_lvt = 1.920000e-04"
    "onoise_total.m.xdut.xamp.xs2np.msky130_fd_pr__nfet_01v8 = 1.500000e-04"
    "onoise_total_r.xsensor.rleadp = 1.000000e-04"
} \n]

test noise-known {300 uV frozen, 240 uV of it autozero, 27 C: 361.5 uV and 61.39 dB} -setup {
    write_noise 3e-04 $contributions
    set ::env(SIGNOFF_TEMP) 27
} -body {
    run_post noise
} -result "frozen_uvrms = 300\noutput_uvrms = 361.508\ndynamic_range_db = 61.3904"

test noise-hot {the hold term grows with temperature: 363.1 uV at 70 C} -setup {
    write_noise 3e-04 $contributions
    set ::env(SIGNOFF_TEMP) 70
} -body {
    run_post noise
} -result "frozen_uvrms = 300\noutput_uvrms = 363.147\ndynamic_range_db = 61.3511"

test noise-missing-value {a value file without the frozen noise fails} -setup {
    write_noise 3e-04 $contributions
    set channel [open [file join $scratch noise.values] w]
    puts $channel "feedback = 1.2e-12"
    close $channel
} -body {
    run_post noise
} -returnCodes error -match glob -result {*no value for frozen*}

test noise-stale-gain {a feedback capacitor far from 1.2 pF fails} -setup {
    write_noise 3e-04 $contributions 2.4e-12
} -body {
    run_post noise
} -returnCodes error -match glob -result {*not near 1.2 pF*}

test noise-missing-contributions {a missing contribution file fails} -setup {
    write_noise 3e-04 $contributions
    file delete [file join $scratch noise.contributions]
} -body {
    run_post noise
} -returnCodes error -match glob -result {*no contribution file*}

test noise-no-autozero {contributions without the autozero cell fail} -setup {
    write_noise 3e-04 "onoise_total.m.xdut.xamp.xs2np.msky130_fd_pr__nfet_01v8 = 1.5e-04"
} -body {
    run_post noise
} -returnCodes error -match glob -result {*no autozero device contributions*}

test noise-garbled-contribution {a garbled contribution fails} -setup {
    write_noise 3e-04 "onoise_total.m.xdut.xaz.xazp2n.msky130_fd_pr__nfet_01v8_lvt = nan"
} -body {
    run_post noise
} -returnCodes error -match glob -result {*garbled line*}

test noise-autozero-above-total {an autozero share above the total fails} -setup {
    write_noise 1e-04 $contributions
} -body {
    run_post noise
} -returnCodes error -match glob -result {*exceeds the frozen total*}

cleanupTests
