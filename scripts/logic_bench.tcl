# self-checking sequencer testbench and reset test in Icarus
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_log.tcl]
set build [file join $root build logic]
file mkdir $build

proc simulate {root build name} {
    set image [file join $build $name.vvp]
    exec iverilog -g2012 -o $image [file join $root tb $name.sv] [file join $root rtl lomrin_ctrl.sv]
    # a failing bench exits non-zero; its log is still read
    catch {exec vvp -n $image 2>@1} output
    puts $output
    return $output
}

set bench [simulate $root $build lomrin_ctrl_tb]
set reset [simulate $root $build lomrin_ctrl_reset_tb]
puts "failures = [logic_log::failures $bench]"
puts "unknown_outputs = [logic_log::unknown_outputs $reset]"
