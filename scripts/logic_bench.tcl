# self-checking sequencer testbench and reset test in Icarus
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_log.tcl]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# each log is kept in the work folder; only the figures are printed
proc simulate {root work name {sources {}} {arguments {}}} {
    set image [file join $work $name.vvp]
    exec iverilog -g2012 -o $image [file join $root tb $name.sv] [file join $root rtl lomrin_ctrl.sv] {*}$sources
    # a failing bench exits non-zero and its log is still read
    catch {exec vvp -n $image {*}$arguments 2>@1} output
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    return $output
}

set bench [simulate $root $work lomrin_ctrl_tb [list [file join $root model lomrin_model.sv]] \
               [list +cases=[file join $root tests cases]]]
set reset [simulate $root $work lomrin_ctrl_reset_tb]
puts "failures = [logic_log::failures $bench]"
puts "unknown_outputs = [logic_log::unknown_outputs $reset]"
