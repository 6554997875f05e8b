namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # 13 periods in 2^17 samples at 2 MS/s, 198.4 Hz; 13 is prime, so every
    # sample falls on its own phase of the sine
    variable sine_samples 131072
    variable sine_periods 13
    variable full_scale 0.6
}

proc model::compile {workdir} {
    return [model::build $workdir lomrin_model_run {}]
}

proc model::build {workdir top sources} {
    variable root
    file mkdir $workdir
    set image [file join $workdir $top.vvp]
    set files [list [file join $root model $top.sv] [file join $root model lomrin_model.sv]]
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} message]} {
        error "model: iverilog failed on $top: $message"
    }
    return $image
}

# vvp exits non-zero on $fatal; the log names the cause
proc model::simulate {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} log]} {
        error "model: the simulation failed: [string trim $log]"
    }
    return $log
}

proc model::require_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "model: no readable $what '$path'"
    }
    return [file normalize $path]
}

# numbered rows as the runners write them, closed by 'points N'
proc model::read_rows {path expected fields} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != $expected + 1 || [lindex $lines end] ne "points $expected"} {
        error "model: '$path' does not hold exactly $expected rows"
    }
    set rows {}
    set index 0
    foreach line [lrange $lines 0 end-1] {
        if {[llength $line] != $fields + 1 || [lindex $line 0] ne $index} {
            error "model: unreadable line '$line' in '$path'"
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "model: unreadable line '$line' in '$path'"
            }
        }
        lappend rows [lrange $line 1 end]
        incr index
    }
    return $rows
}

proc model::read_values {path expected} {
    return [concat {*}[model::read_rows $path $expected 1]]
}

# Held values without the model's noise, because the transistor reference
# that they are compared with is silent in a transient run
proc model::points {params points workdir} {
    set params [model::require_file $params "parameter file"]
    if {[llength $points] == 0} {
        error "model::points: no point given"
    }
    set image [model::compile $workdir]
    set list [file join $workdir points.txt]
    set channel [open $list w]
    foreach point $points {
        if {[llength $point] != 4} {
            error "model::points: '$point' is not {csp csn code hs}"
        }
        lassign $point csp csn code hs
        if {![string is double -strict $csp] || ![string is double -strict $csn]
                || ![string is integer -strict $code] || $code < 0 || $code > 63
                || $hs ni {0 1}} {
            error "model::points: '$point' is not {csp csn code hs}"
        }
        puts $channel "$csp $csn $code $hs"
    }
    close $channel
    set output [file join $workdir points.out]
    file delete $output
    model::simulate $image [list +params=$params +mode=points +points=$list +out=$output]
    return [model::read_values $output [llength $points]]
}

# Least-squares sine fit at a known frequency in cycles per sample, the
# three-parameter fit of IEEE Std 1241 (Terminology and Test Methods for
# Analog-to-Digital Converters). Returns the amplitude, the dc term, the rms
# of what the fit leaves, and the cosine and sine terms.
proc model::sine_fit {samples frequency} {
    set count [llength $samples]
    if {$count < 16} {
        error "model::sine_fit: $count samples are too few"
    }
    if {![string is double -strict $frequency] || $frequency <= 0.0 || $frequency >= 0.5} {
        error "model::sine_fit: frequency '$frequency' is not between 0 and half a cycle per sample"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    foreach name {cc cs c1 ss s1 xc xs x1} {set $name 0.0}
    set n 0
    foreach x $samples {
        if {![string is double -strict $x]} {
            error "model::sine_fit: sample $n '$x' is not a number"
        }
        set c [expr {cos($omega * $n)}]
        set s [expr {sin($omega * $n)}]
        set cc [expr {$cc + $c * $c}]
        set cs [expr {$cs + $c * $s}]
        set c1 [expr {$c1 + $c}]
        set ss [expr {$ss + $s * $s}]
        set s1 [expr {$s1 + $s}]
        set xc [expr {$xc + $x * $c}]
        set xs [expr {$xs + $x * $s}]
        set x1 [expr {$x1 + $x}]
        incr n
    }
    lassign [model::solve3 [list $cc $cs $c1 $cs $ss $s1 $c1 $s1 $count] [list $xc $xs $x1]] a b dc

    set sum 0.0
    set n 0
    foreach x $samples {
        set error [expr {$x - $a * cos($omega * $n) - $b * sin($omega * $n) - $dc}]
        set sum [expr {$sum + $error * $error}]
        incr n
    }
    return [list [expr {hypot($a, $b)}] $dc [expr {sqrt($sum / $count)}] $a $b]
}

# Cramer's rule on a row-major 3x3 system
proc model::solve3 {matrix vector} {
    lassign $matrix a b c d e f g h i
    set determinant [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    if {abs($determinant) < 1e-12 * abs($a * $e * $i)} {
        error "model::sine_fit: singular fit"
    }
    set solution {}
    foreach column {0 1 2} {
        set m $matrix
        foreach row {0 1 2} {
            lset m [expr {3 * $row + $column}] [lindex $vector $row]
        }
        lassign $m a b c d e f g h i
        lappend solution [expr {($a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)) / $determinant}]
    }
    return $solution
}

# signal rms over the rms of everything else, dc aside
proc model::sndr_db {samples frequency} {
    lassign [model::sine_fit $samples $frequency] amplitude dc rest
    if {$rest <= 0.0} {
        error "model::sndr_db: nothing but the sine, the SNDR is unbounded"
    }
    return [expr {20.0 * log10($amplitude / sqrt(2.0) / $rest)}]
}

# held samples of the full-scale sine
proc model::sine_record {params workdir} {
    variable sine_samples
    variable sine_periods
    set params [model::require_file $params "parameter file"]
    set image [model::compile $workdir]
    set output [file join $workdir sine.out]
    file delete $output
    model::simulate $image [list +params=$params +mode=sine +samples=$sine_samples \
                                +periods=$sine_periods +out=$output]
    return [model::read_values $output $sine_samples]
}

proc model::sine_frequency {} {
    variable sine_samples
    variable sine_periods
    return [expr {double($sine_periods) / $sine_samples}]
}

proc model::sine {params workdir} {
    return [model::sndr_db [model::sine_record $params $workdir] [model::sine_frequency]]
}

# Calibration of the sequencer on the model, from reset release, at each
# baseline (F). Returns {code done_cycles residual} for each, with
# done_cycles -1 where DONE did not rise within 64 cycles.
proc model::calibration {params baselines workdir} {
    set params [model::require_file $params "parameter file"]
    if {[llength $baselines] == 0} {
        error "model::calibration: no baseline given"
    }
    set image [model::build $workdir lomrin_model_calibration {rtl/lomrin_ctrl.sv}]
    set list [file join $workdir baselines.txt]
    set channel [open $list w]
    foreach baseline $baselines {
        if {![string is double -strict $baseline]} {
            close $channel
            error "model::calibration: baseline '$baseline' is not a number in F"
        }
        puts $channel $baseline
    }
    close $channel
    set output [file join $workdir calibration.out]
    file delete $output
    model::simulate $image [list +params=$params +baselines=$list +out=$output]
    return [model::read_rows $output [llength $baselines] 3]
}
