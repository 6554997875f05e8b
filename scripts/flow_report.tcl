namespace eval flow_report {}

# violations left by the detailed router: its report must agree with the
# count that its log gives for the last iteration
proc flow_report::route_violations {report log} {
    set entries [regexp -all -line {^violation type: \S} $report]
    set others [regexp -all -line {^\S} $report]
    if {$others != $entries} {
        error "the router's report has [expr {$others - $entries}] lines that are no violation entry"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $log]
    if {[llength $counts] == 0} {
        error "the router's log gives no violation count"
    }
    set last [lindex $counts end]
    if {$last != $entries} {
        error "the router's log counts $last violations and its report $entries"
    }
    return $entries
}

# worst slack from report_worst_slack, in ns; kind is max (setup) or min (hold)
proc flow_report::worst_slack {log kind} {
    set matches [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $log]
    if {[llength $matches] != 2} {
        error "no single line 'worst slack $kind' in the timing log"
    }
    set slack [lindex $matches 1]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "worst $kind slack '$slack' is no timed path"
    }
    return $slack
}

# lines of a timing session that must stop the flow
proc flow_report::complaints {log} {
    return [regexp -all -inline -line {^(?:Warning|Error|\[WARNING|\[ERROR).*$} $log]
}
