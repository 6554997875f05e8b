# long records on the model at each corner: the calibration sweep and the sine
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
package require math::fourier

set config signoff/lomrin.toml
set case_file ""
set bench_rows {}
set corners {tt ss_cold ff_hot}
set limit_residual_pct 4.0
set limit_cycles 64
set stretch_sndr_db 60.0

proc usage {} {
    error "usage: tclsh scripts/model_records.tcl calibration DOCUMENT | sine DOCUMENT PLOT \[--case FILE\]"
}

# The model bench runs its block simulations at the corner and leaves the
# parameter file in its run folder, which signoff empties at each run. A row
# that the bench misses makes signoff exit non-zero, and its parameters still
# serve, so only a run without its figures or its file fails here.
proc bench_parameters {corner work} {
    global root config bench_rows
    set path [file join $root build signoff lomrin.sim.model spec model $corner model.params]
    set log_path [file join $work bench_$corner.log]
    file delete $path
    set status [catch {exec signoff sim $config model --corner $corner 2>@1} log]
    set channel [open $log_path w]
    puts $channel $log
    close $channel
    if {[catch {bench_log_rows $corner $status $log} rows]} {
        error "$rows (log in $log_path)"
    }
    if {![file isfile $path]} {
        error "the model bench left no parameter file at $corner ($path)"
    }
    lappend bench_rows {*}$rows
    file copy -force $path [file join $work $corner.params]
    return [file join $work $corner.params]
}

# {corner row figure verdict} of each row that the bench's log judges
proc bench_log_rows {corner status log} {
    set matches [regexp -all -inline -line {^row (\S+), (met|missed)[^:]*: (.*) at (\S+)$} $log]
    if {![regexp -line "^model $corner: \\S" $log] || [llength $matches] == 0} {
        error "the model bench printed no figures at $corner"
    }
    if {$status && ![regexp -line {^row \S+, missed} $log]} {
        error "the model bench failed at $corner"
    }
    set rows {}
    foreach {line row verdict figure where} $matches {
        if {$where ne $corner} {
            error "the model bench judged $row at $where in its run at $corner"
        }
        lappend rows [list $corner $row $figure $verdict]
    }
    return $rows
}

# the bench's own rows at the runs that gave the parameters
proc bench_lines {} {
    global bench_rows
    if {[llength $bench_rows] == 0} {
        return {}
    }
    set lines [list "" "Model bench" "-----------" "" \
        "The model bench judged these rows in the runs that gave the parameters." ""]
    lappend lines {*}[rst_table {Corner Row Figure Result} $bench_rows]
    return $lines
}

# A typed-in set of tests/cases stands in for every corner while the
# documents are being worked on, and the documents then say so.
proc corner_parameters {corner work} {
    global case_file
    if {$case_file ne ""} {
        return [model::require_file $case_file "parameter file"]
    }
    return [bench_parameters $corner $work]
}

proc source_line {} {
    global root case_file config
    if {[catch {exec git -C $root describe --always --dirty} commit]} {
        error "no git description of the sources: $commit"
    }
    if {$case_file ne ""} {
        return "Every figure is from the model, with the typed-in test set ``[file tail $case_file]`` at every corner in place of block simulations, on commit $commit."
    }
    return "Every figure is from the model, with the parameters that ``signoff sim $config model --corner CORNER`` wrote from its block simulations in the same run, on commit $commit."
}

proc write_document {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] " "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return $lines
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

# calibration from reset release at 33 baselines, -0.8 to +0.8 pF
proc calibration {document work} {
    global corners limit_residual_pct limit_cycles
    set baselines {}
    for {set i 0} {$i <= 32} {incr i} {
        lappend baselines [format %.4g [expr {(-0.8 + 0.05 * $i) * 1e-12}]]
    }

    set misses 0
    set summary {}
    foreach corner $corners {
        set params [corner_parameters $corner $work]
        set rows [model::calibration $params $baselines [file join $work calibration_$corner]]
        set worst 0.0
        set slowest 0
        set undone 0
        set corner_misses 0
        set index 0
        foreach row $rows {
            lassign $row code cycles residual
            set percent [expr {100.0 * abs($residual) / $model::full_scale}]
            set missed [expr {$percent > $limit_residual_pct || $cycles < 0 || $cycles > $limit_cycles}]
            dict set results $index $corner [list $code [expr {100.0 * $residual / $model::full_scale}] $missed]
            if {$percent > $worst} {set worst $percent}
            if {$cycles < 0} {
                incr undone
            } elseif {$cycles > $slowest} {
                set slowest $cycles
            }
            incr corner_misses $missed
            incr index
        }
        incr misses $corner_misses
        if {$undone > 0} {
            set slowest "not within $limit_cycles at $undone"
        }
        lappend summary [list $corner [format %.2f $worst] $slowest $corner_misses]
    }

    set rows {}
    set index 0
    foreach baseline $baselines {
        set row [list [format %+.2f [expr {$baseline * 1e12}]]]
        foreach corner $corners {
            lassign [dict get $results $index $corner] code percent missed
            lappend row $code [format %+.2f%s $percent [expr {$missed ? " missed" : ""}]]
        }
        lappend rows $row
        incr index
    }

    set header {"Baseline (pF)"}
    foreach corner $corners {
        lappend header "Code $corner" "Residual $corner (% FS)"
    }
    set lines [list \
        ".. generated by make model-calibration" \
        "" \
        "Calibration on the model" \
        "========================" \
        "" \
        "The sequencer calibrates the real-number model from reset release at 33 baselines from -0.8 to +0.8 pF, with both rest values at 2 pF. [source_line]" \
        "" \
        "The residual is the held output of the second conversion after DONE, with the final code and H static, in % of the 0.6 V full scale. It includes the model's noise, drawn from its fixed seed. A residual beyond the [format %g $limit_residual_pct] % of the residual row, or DONE later than $limit_cycles cycles after reset release, is marked missed." \
        "" \
        "Summary" \
        "-------" \
        ""]
    lappend lines {*}[rst_table {Corner "Largest residual (% FS)" "DONE (cycles)" "Missed baselines"} $summary]
    lappend lines "" "Each baseline" "-------------" ""
    lappend lines {*}[rst_table $header $rows]
    lappend lines {*}[bench_lines]
    write_document $document $lines
    puts "model calibration: $misses missed of [expr {[llength $baselines] * [llength $corners]}] (written to $document)"
}

# spectrum of a record in dB of full scale, bins 1 to N/2
proc spectrum {samples path} {
    set count [llength $samples]
    set bins [math::fourier::dft $samples]
    set channel [open $path w]
    for {set k 1} {$k <= $count / 2} {incr k} {
        lassign [lindex $bins $k] real imaginary
        set amplitude [expr {2.0 * hypot($real, $imaginary) / $count}]
        if {$amplitude <= 0.0} {
            set amplitude 1e-300
        }
        puts $channel "[expr {$k * 2e6 / $count}] [expr {20.0 * log10($amplitude / $model::full_scale)}]"
    }
    close $channel
}

# full-scale sine at each corner, the spectrum of the tt record
proc sine {document plot work} {
    global corners stretch_sndr_db
    set frequency [model::sine_frequency]
    set rows {}
    foreach corner $corners {
        set params [corner_parameters $corner $work]
        set samples [model::sine_record $params [file join $work sine_$corner]]
        lassign [model::sine_fit $samples $frequency] amplitude dc rest
        set sndr [model::sndr_db $samples $frequency]
        lappend rows [list $corner [format %.1f [expr {$amplitude * 1e3}]] [format %.1f [expr {$rest * 1e6}]] \
                          [format %.2f $sndr] [expr {$sndr >= $stretch_sndr_db ? "met" : "missed"}]]
        puts "model sine $corner: sndr_db = [format %.2f $sndr]"
        if {$corner eq "tt"} {
            set data [file join $work spectrum_tt.dat]
            spectrum $samples $data
            set tt_sndr $sndr
        }
    }

    file mkdir [file dirname $plot]
    gnuplot "set terminal pngcairo size 640,360 font ',9'
set output '$plot'
set xlabel 'frequency (Hz)'
set ylabel 'dB of full scale'
set logscale x
set xrange \[10:1e6\]
set yrange \[-160:10\]
set grid
set key off
set title 'Model, full-scale [format %.1f [expr {$frequency * 2e6}]] Hz sine at 2 MS/s, tt, SNDR [format %.2f $tt_sndr] dB'
plot '$data' using 1:2 with lines lw 1"

    set lines [list \
        ".. generated by make model-sine" \
        "" \
        "Sine on the model" \
        "=================" \
        "" \
        "A full-scale sine drives the real-number model, with both sensor capacitors moving 0.4 pF in antiphase about 2 pF, a zero baseline, code 100000 and H static. The record holds $model::sine_samples samples at 2 MS/s over $model::sine_periods periods ([format %.2f [expr {$frequency * 2e6}]] Hz), a prime number of periods in a power-of-two record, so every sample falls on its own phase. [source_line]" \
        "" \
        "The SNDR is the rms of a three-parameter sine fit at the known frequency over the rms of what the fit leaves, dc aside (IEEE Std 1241, Terminology and Test Methods for Analog-to-Digital Converters). The model adds its output noise to each held sample from a fixed seed, and its settling is the only other source of error, so the noise entry sets the figure. The stretch row of the specification asks for [format %g $stretch_sndr_db] dB." \
        "" \
        ]
    lappend lines {*}[rst_table {Corner "Amplitude (mV)" "Noise and distortion (uV rms)" "SNDR (dB)" "Stretch row"} $rows]
    lappend lines "" ".. image:: plots/[file tail $plot]" "" \
        "The spectrum is the tt record's discrete Fourier transform, without a window, in dB of the 0.6 V full scale."
    lappend lines {*}[bench_lines]
    write_document $document $lines
}

# run as a script, not when the tests source it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    set option [lsearch -exact $arguments --case]
    if {$option >= 0} {
        set case_file [lindex $arguments [expr {$option + 1}]]
        if {$case_file eq ""} usage
        set arguments [lreplace $arguments $option [expr {$option + 1}]]
    }
    set work [file join $root build model_records]
    file mkdir $work
    switch -- [lindex $arguments 0] {
        calibration {
            if {[llength $arguments] != 2} usage
            calibration [lindex $arguments 1] $work
        }
        sine {
            if {[llength $arguments] != 3} usage
            sine [lindex $arguments 1] [lindex $arguments 2] $work
        }
        default usage
    }
}
