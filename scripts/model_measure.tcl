namespace eval model_measure {
    variable parameter_names {vexc cf cref_p cref_n gain_error offset step0 step1 step2 step3 step4 step5
        step_h slew tau noise comp_offset}
}

# bench deck with the corner's header and cells after its title line, paths
# under the project made absolute and .param values replaced
proc model_measure::compose {deck root header netlist {overrides {}}} {
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set text [lindex $lines 0]\n
    append text ".include $header\n.include $netlist\n"
    set body [join [lrange $lines 1 end] \n]
    regsub -all -line {^\.include\s+(spice|benches)/} $body ".include $root/\\1/" body
    dict for {name value} $overrides {
        set pattern "(?n)^(\\.param\\s.*\\m$name\\s*=\\s*)(\\S+)"
        if {[regsub $pattern $body "\\1$value" body] != 1} {
            error "$deck: no .param $name to set"
        }
    }
    return $text$body
}

# one ngspice run in the work folder; any error line voids it
proc model_measure::simulate {work name text} {
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set init [open [file join $work .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1"
    close $init
    set status [catch {exec sh -c "cd '$work' && exec ngspice -b '$name.sp'" > $log 2>@1} message]
    if {$status} {
        error "ngspice failed on $name.sp: $message (log $log)"
    }
    model_measure::check_log $log
    return $log
}

proc model_measure::check_log {log} {
    if {![file readable $log]} {
        error "no simulation log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "$log: $line"
        }
    }
    if {![regexp {Simulation executed} $text]} {
        error "$log: the simulation did not run to its end"
    }
}

# change of a charge counter (1 V per pC) over a window, in coulomb
proc model_measure::charge {times counter start stop} {
    if {$stop <= $start} {
        error "empty charge window $start to $stop"
    }
    return [expr {1e-12 * ([measure::value_at $times $counter $stop] - [measure::value_at $times $counter $start])}]
}

# Fit of one conversion to the model's settling. The model must cross half
# the step and enter the band around the final value (0.1 % of the step)
# when the circuit last does. The band matters more than the shape of the
# tail, because the model's vod_final is the circuit's held value, so the
# model has to be settled by the hold instant as the circuit is by then.
proc model_measure::settling_fit {times values start stop} {
    set initial [measure::value_at $times $values $start]
    set final [measure::value_at $times $values $stop]
    set step [expr {abs($final - $initial)}]
    if {$step <= 0} {
        error "no step between $start and $stop"
    }
    set half [expr {[model_measure::last_exit $times $values $start $stop $final [expr {$step / 2}]] - $start}]
    set band [expr {[model_measure::last_exit $times $values $start $stop $final [expr {$step / 1000}]] - $start}]

    # the band time rises with tau once the slew keeps the half time
    set low 0.0
    set high [expr {$half / log(2.0)}]
    if {[model_measure::exit_time $step [model_measure::slew_for $step $high $half] $high 1000] <= $band} {
        set tau [expr {$band / log(1000.0)}]
        return [list [expr {$step / $tau}] $tau]
    }
    for {set i 0} {$i < 100} {incr i} {
        set tau [expr {($low + $high) / 2}]
        if {[model_measure::exit_time $step [model_measure::slew_for $step $tau $half] $tau 1000] > $band} {
            set high $tau
        } else {
            set low $tau
        }
    }
    set tau [expr {($low + $high) / 2}]
    return [list [model_measure::slew_for $step $tau $half] $tau]
}

# time after which the wave stays within level of its final value
proc model_measure::last_exit {times values start stop final level} {
    set exit {}
    set previous {}
    foreach t $times v $values {
        if {$t < $start || $t > $stop} continue
        set error [expr {abs($v - $final)}]
        if {$previous ne ""} {
            lassign $previous t0 e0
            if {$e0 > $level && $error <= $level} {
                set exit [expr {$t0 + ($e0 - $level) * ($t - $t0) / ($e0 - $error)}]
            }
        }
        set previous [list $t $error]
    }
    if {$exit eq ""} {
        error "the wave never comes within $level of its final value"
    }
    return $exit
}

# slew at which the model crosses half the step at the given time
proc model_measure::slew_for {step tau half} {
    set fastest [expr {$step / $tau}]
    if {[model_measure::exit_time $step $fastest $tau 2] >= $half} {
        return $fastest
    }
    set low [expr {0.5 * $step / $half}]
    set high $fastest
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[model_measure::exit_time $step $middle $tau 2] > $half} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# time at which the model's output comes within step/fraction of its end
proc model_measure::exit_time {step slew tau fraction} {
    set corner [expr {min($slew * $tau, $step)}]
    set level [expr {double($step) / $fraction}]
    if {$corner <= $level} {
        return [expr {($step - $level) / $slew}]
    }
    return [expr {($step - $corner) / $slew + $tau * log($corner / $level)}]
}

# Input at which the decisions of a ramp up and a ramp back down change:
# each is midway between the inputs of the strobes on either side of the
# change. Each half must change exactly once.
proc model_measure::flip_inputs {inputs decisions} {
    set count [llength $inputs]
    if {$count != [llength $decisions] || $count < 4} {
        error "need four or more strobes, each with one decision"
    }
    set peak 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $inputs $i] > [lindex $inputs $peak]} { set peak $i }
    }
    set flips {}
    foreach {first last rising} [list 0 $peak 1 $peak [expr {$count - 1}] 0] {
        set changes {}
        for {set i $first} {$i < $last} {incr i} {
            set this [lindex $decisions $i]
            set next [lindex $decisions [expr {$i + 1}]]
            if {$this ni {0 1} || $next ni {0 1}} {
                error "decision is not 0 or 1: $this $next"
            }
            if {$this != $next} {
                if {$next != $rising} {
                    error "the decision turns against the ramp at strobe [expr {$i + 1}]"
                }
                lappend changes [expr {([lindex $inputs $i] + [lindex $inputs [expr {$i + 1}]]) / 2.0}]
            }
        }
        if {[llength $changes] != 1} {
            error "[llength $changes] decision changes on the ramp [expr {$rising ? {up} : {down}}]"
        }
        lappend flips [lindex $changes 0]
    }
    return $flips
}

# parameter file of the model, every name once, plain numbers
proc model_measure::write_params {path values} {
    variable parameter_names
    foreach name [dict keys $values] {
        if {$name ni $parameter_names} {
            error "unknown model parameter $name"
        }
    }
    set text ""
    foreach name $parameter_names {
        if {![dict exists $values $name]} {
            error "no value for model parameter $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model parameter $name is not a number: $value"
        }
        append text [format "%s %.10g\n" $name $value]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# largest model error over the points, in % of full scale
proc model_measure::agreement {model transistor full_scale} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistor]} {
        error "[llength $model] model values against [llength $transistor] transistor values"
    }
    set differences {}
    foreach m $model t $transistor {
        if {![string is double -strict $m] || ![string is double -strict $t]} {
            error "not a number: $m $t"
        }
        lappend differences [expr {$m - $t}]
    }
    return [expr {100.0 * [measure::worst $differences] / $full_scale}]
}

# figure printed by a post script, as "name = value"
proc model_measure::printed_value {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in: $text"
    }
    return $value
}
