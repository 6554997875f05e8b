namespace eval logic_log {}

# failed checks from the closing "N passed, N failed" line
proc logic_log::failures {log} {
    set matches [regexp -all -inline -line {^\s*(\d+) passed, (\d+) failed\s*$} $log]
    if {[llength $matches] != 3} {
        error "no single closing line 'N passed, N failed' in the testbench log"
    }
    lassign $matches line passed failed
    if {$passed + $failed == 0} {
        error "the testbench ran no check"
    }
    return $failed
}

# outputs left unknown after reset
proc logic_log::unknown_outputs {log} {
    set matches [regexp -all -inline -line {^\s*unknown_outputs = (\d+)\s*$} $log]
    if {[llength $matches] != 2} {
        error "no single line 'unknown_outputs = N' in the reset test log"
    }
    return [lindex $matches 1]
}
