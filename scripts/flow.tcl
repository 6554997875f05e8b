# the sequencer through the kit's stock OpenROAD flow, timed and checked after routing
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_report.tcl]
source [file join $root scripts gl_netlist.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

proc file_or_fail {path} {
    if {![file isfile $path]} {
        fail "the flow left no [file tail $path] ($path)"
    }
    return [gl_netlist::file_text $path]
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}

# The flow's make would reuse the stages of an earlier run, so each run
# starts from an empty work folder.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set stage [file join sky130hd lomrin_ctrl base]
set results [file join $work results $stage]

# synthesis to detailed routing
set log [file join $work flow.log]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make >& $log}]} {
    fail "the OpenROAD flow failed: see $log"
}

# setup at the slow corner and hold at the fast one, each with a 5 % derate
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set template {
read_liberty @LIBRARY@
read_db @RESULTS@/6_final.odb
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @RESULTS@/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_worst_slack -@KIND@ -digits 3
report_checks -path_delay @KIND@ -format full_clock_expanded -fields {slew cap} -digits 3
}
foreach {corner library kind} {slow ss_100C_1v60 max fast ff_n40C_1v95 min} {
    set script [file join $work timing_$corner.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LIBRARY@ [file join $libraries sky130_fd_sc_hd__$library.lib] \
        @RESULTS@ $results @SDC@ [file join $root flow lomrin_ctrl.sdc] @KIND@ $kind] $template]
    # the final netlist with its tap, fill and any decap cells, for the gate-level view
    if {$corner eq "slow"} {
        puts $channel "write_verilog [file join $work lomrin_ctrl.v]"
    }
    close $channel
    if {[catch {exec openroad -no_init -exit $script 2>@1} output]} {
        fail "timing at the $corner corner failed: $output"
    }
    set channel [open [file join $work timing_$corner.log] w]
    puts $channel $output
    close $channel
    set complaints [flow_report::complaints $output]
    if {[llength $complaints] > 0} {
        fail "timing at the $corner corner: [join $complaints {; }]"
    }
    set slack($kind) [flow_report::worst_slack $output $kind]
}

set violations [flow_report::route_violations \
    [file_or_fail [file join $work reports $stage 5_route_drc.rpt]] \
    [file_or_fail [file join $work logs $stage 5_2_route.log]]]

puts "setup_slack_ns = $slack(max)"
puts "hold_slack_ns = $slack(min)"
puts "route_violations = $violations"

# the committed gate-level view must be this run's netlist
file_or_fail [file join $work lomrin_ctrl.v]
file copy -force [file join $results 6_final.spef] [file join $work lomrin_ctrl.spef]
set fresh [gl_netlist::sequencer [file join $work lomrin_ctrl.v] [file join $work lomrin_ctrl.spef]]
set committed [file join $root spice lomrin_ctrl_gl.spice]
if {![file isfile $committed] || [gl_netlist::file_text $committed] ne $fresh} {
    set channel [open [file join $work lomrin_ctrl_gl.spice] w]
    puts -nonewline $channel $fresh
    close $channel
    fail "spice/lomrin_ctrl_gl.spice is not the netlist of this flow run ([file join $work lomrin_ctrl_gl.spice]): run make flow and make gl-netlist, and commit it"
}
