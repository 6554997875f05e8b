set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts post common.tcl]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts model.tcl]

set work [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
set vdd [environment SIGNOFF_VDD]
file mkdir $work

# Servo lead-in of the whole-circuit runs, in clock cycles. Two more cycles
# moved no held value of the reference by 0.06 mV at any corner, and ff_hot,
# where the servo starts furthest from its level, needs all eight.
set leadin 8
set full_scale 0.6
set period 500e-9

proc run_deck {name {overrides {}}} {
    global root header netlist work
    set deck [file join $root benches model $name.sp]
    model_measure::simulate $work $name [model_measure::compose $deck $root $header $netlist $overrides]
}

proc waves {name columns stop} {
    global work
    set waves [measure::read_waves [file join $work $name.dat] $columns]
    if {[lindex [dict get $waves time] end] < $stop} {
        error "$name.dat ends before $stop s"
    }
    return $waves
}

# conversions held at the given rising edges
proc held_at {conversions edges} {
    set result {}
    foreach edge $edges {
        set found {}
        foreach conversion $conversions {
            if {abs([lindex $conversion 0] - $edge) < 10e-9} {
                set found $conversion
            }
        }
        if {$found eq ""} {
            error "no conversion held at [format %.4g $edge] s"
        }
        lappend result $found
    }
    return $result
}

# capacitors and charges
set trim_low 0.8
set trim_high 1.0
set swing 0.3
run_deck capacitors [dict create trim_low $trim_low trim_high $trim_high swing $swing]
set waves [waves capacitors {excp excn dacp dacn azp azn plate} 4.495e-6]
set times [dict get $waves time]
proc cycle_charge {name cycle} {
    global waves times period
    set start [expr {$cycle * $period + 245e-9}]
    return [model_measure::charge $times [dict get $waves $name] $start [expr {$start + 250e-9}]]
}
proc array_charge {cycle} {
    return [expr {[cycle_charge dacp $cycle] - [cycle_charge dacn $cycle]}]
}

set plate [dict get $waves plate]
set vexc [expr {[measure::value_at $times $plate 2.495e-6] - [measure::value_at $times $plate 2.245e-6]}]
set cref_p [expr {-([cycle_charge excp 8] - [cycle_charge excp 4]) / ($trim_high - $trim_low)}]
set cref_n [expr {-([cycle_charge excn 8] - [cycle_charge excn 4]) / ($trim_high - $trim_low)}]
set cf_p [expr {[model_measure::charge $times [dict get $waves azp] 0.76e-6 0.985e-6] / $swing}]
set cf_n [expr {-[model_measure::charge $times [dict get $waves azn] 0.76e-6 0.985e-6] / $swing}]
set cf [expr {($cf_p + $cf_n) / 2}]

# array codes a cycle: 100000 twice, 000000, one bit each from 0 to 4, then H
set reference [array_charge 1]
set bits [list [expr {[array_charge 3] - $reference}] [expr {[array_charge 4] - $reference}] \
    [expr {[array_charge 5] - $reference}] [expr {[array_charge 6] - $reference}] \
    [expr {[array_charge 7] - $reference}] [expr {$reference - [array_charge 2]}]]
set half [expr {[array_charge 8] - $reference}]

foreach {name value low high} [list vexc $vexc 0.7 1.0 cf_p $cf_p 0.9e-12 1.5e-12 cf_n $cf_n 0.9e-12 1.5e-12 \
        cref_p $cref_p 1.5e-12 2.5e-12 cref_n $cref_n 1.5e-12 2.5e-12 \
        bit0 [lindex $bits 0] 10e-15 50e-15 bit5 [lindex $bits 5] 0.5e-12 1.5e-12] {
    if {$value < $low || $value > $high} {
        error "$name reads $value, outside $low to $high"
    }
}

# whole analog circuit at nine points: three at code 100000 for the charge
# amplifier's gain and offset, then the six reference points
run_deck reference [dict create leadin $leadin]
set stop [expr {($leadin + 18) * $period + 200e-9}]
set waves [waves reference {vod amplifier clk step d0 d5} $stop]
set times [dict get $waves time]
set edges {}
for {set point 0} {$point < 9} {incr point} {
    lappend edges [expr {($leadin + 2 * $point + 2) * $period}]
}
set held {}
foreach conversion [held_at [conversions $waves $vdd] $edges] expected {0 8 16 16 8 0 0 8 16} \
        code {32 32 32 33 33 33 30 30 30} {
    lassign $conversion edge step value
    set middle [expr {$edge - 125e-9}]
    set bit0 [expr {[measure::value_at $times [dict get $waves d0] $middle] > $vdd / 2}]
    set bit5 [expr {[measure::value_at $times [dict get $waves d5] $middle] > $vdd / 2}]
    if {abs($step - $expected) > 0.01 || $bit0 != ($code & 1) || $bit5 != (($code >> 5) & 1)} {
        error "conversion at $edge s has step $step, bit 0 at $bit0 and bit 5 at $bit5, not step $expected at code $code"
    }
    lappend held $value
}
lassign [lrange $held 0 2] minus rest plus
set transistor [lrange $held 3 end]
set gain_error [expr {1 - ($plus - $minus) * $cf / ($vexc * 1.6e-12)}]
set offset [expr {$rest + (1 - $gain_error) * $vexc * ($cref_p - $cref_n) / $cf}]

# the +FS conversion at code 100000 is the settling step
set start [measure::crossing $times [dict get $waves clk] [expr {$vdd / 2}] fall [expr {[lindex $edges 2] - $period}]]
lassign [model_measure::settling_fit $times [dict get $waves amplifier] $start [expr {[lindex $edges 2] - 2e-9}]] slew tau

set steps {}
foreach bit $bits {
    lappend steps [expr {(1 - $gain_error) * $bit / $cf}]
}
set step_h [expr {(1 - $gain_error) * $half / $cf}]

# comparator on a ramp up and down
set strobes 60
set strobe_period 40e-9
run_deck comparator [dict create strobes $strobes]
set waves [waves comparator {q ck diff} [expr {2 * $strobes * $strobe_period}]]
set times [dict get $waves time]
set inputs {}
set decisions {}
for {set i 0} {$i < 2 * $strobes} {incr i} {
    set strobe [expr {$i * $strobe_period + 10e-9}]
    lappend inputs [measure::value_at $times [dict get $waves diff] $strobe]
    set q [measure::value_at $times [dict get $waves q] [expr {$strobe + $strobe_period - 2e-9}]]
    lappend decisions [expr {$q > $vdd / 2}]
}
lassign [model_measure::flip_inputs $inputs $decisions] flip_up flip_down
set comp_offset [expr {-($flip_up + $flip_down) / 2}]

# noise estimate of the whole circuit at rest and at the corner's temperature
set noise_deck [file join $root benches noise.sp]
model_measure::simulate $work noise [model_measure::compose $noise_deck $root $header $netlist {sensor 2p}]
set status [catch {exec tclsh [file join $root scripts post noise.tcl] 2>@1} estimate]
if {$status} {
    error "noise estimate failed: $estimate"
}
set noise [expr {1e-6 * [model_measure::printed_value $estimate output_uvrms]}]

set params [file join $work model.params]
model_measure::write_params $params [dict create vexc $vexc cf $cf cref_p $cref_p cref_n $cref_n \
    gain_error $gain_error offset $offset step0 [lindex $steps 0] step1 [lindex $steps 1] \
    step2 [lindex $steps 2] step3 [lindex $steps 3] step4 [lindex $steps 4] step5 [lindex $steps 5] \
    step_h $step_h slew $slew tau $tau noise $noise comp_offset $comp_offset]
puts "$corner parameters, from the block runs:"
set channel [open $params]
puts -nonewline [read $channel]
close $channel
puts [format "feedback capacitors %.6g and %.6g F, comparator flips at %.4g V up and %.4g V down" \
    $cf_p $cf_n $flip_up $flip_down]

set points {{2.4e-12 1.6e-12 33 0} {2e-12 2e-12 33 0} {1.6e-12 2.4e-12 33 0}
    {1.6e-12 2.4e-12 30 0} {2e-12 2e-12 30 0} {2.4e-12 1.6e-12 30 0}}
set model [model::points $params $points [file join $work model]]
puts "point (csp csn code hs): transistor, model, difference in V"
foreach point $points t $transistor m $model {
    puts [format "  %s: %.6f %.6f %+.6f" $point $t $m [expr {$m - $t}]]
}

measure::report agreement_pct [model_measure::agreement $model $transistor $full_scale]
measure::report sndr_db [model::sine $params [file join $work model]]
