package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts flow_report.tcl]

set two_shorts "violation type: Short
\tsrcs: net:_053_ net:net15
\tbbox = (11.6600, 23.2200) - (11.8000, 23.3600) on Layer met1
violation type: Short
\tsrcs: net:_072_ net:bit_index\\\[1\\\]
\tbbox = (42.0200, 15.6950) - (42.1600, 15.8800) on Layer met1
"
set router_log "\[INFO DRT-0199\]   Number of violations = 14.
\[INFO DRT-0195\] Start 1st optimization iteration.
\[INFO DRT-0199\]   Number of violations = 2.
"

test route-known {the report's entries are counted and match the last iteration} -body {
    flow_report::route_violations $two_shorts $router_log
} -result 2

test route-clean {an empty report with a last count of zero reads zero} -body {
    flow_report::route_violations "" "\[INFO DRT-0199\]   Number of violations = 5.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
} -result 0

test route-first-count {the first iteration's count is not the one compared} -body {
    flow_report::route_violations "" "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 3.\n"
} -returnCodes error -match glob -result {*log counts 3 violations and its report 0*}

test route-no-count {a log without the router's count fails} -body {
    flow_report::route_violations "" "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {*no violation count*}

test route-garbled {a report line that is no entry fails} -body {
    flow_report::route_violations "violation type: Short\nviolations: 1\n" $router_log
} -returnCodes error -match glob -result {*1 lines that are no violation entry*}

test slack-setup {the setup slack is read, not the hold one} -body {
    flow_report::worst_slack "worst slack min 0.163\nworst slack max 8.744\n" max
} -result 8.744

test slack-hold {the hold slack is read, not the setup one} -body {
    flow_report::worst_slack "worst slack max 8.744\nworst slack min -0.163\n" min
} -result -0.163

test slack-missing {a log without the slack fails} -body {
    flow_report::worst_slack "worst slack max 8.744\n" min
} -returnCodes error -match glob -result {no single line 'worst slack min'*}

test slack-twice {two slack lines of one kind fail} -body {
    flow_report::worst_slack "worst slack max 8.744\nworst slack max 1.0\n" max
} -returnCodes error -match glob -result {no single line*}

test slack-untimed {a design with no timed path fails} -body {
    flow_report::worst_slack "worst slack max INF\n" max
} -returnCodes error -match glob -result {*is no timed path}

test slack-garbled {a slack that is no number fails} -body {
    flow_report::worst_slack "worst slack max 8.7.4\n" max
} -returnCodes error -match glob -result {*is no timed path}

test complaints-found {warnings and errors of a timing session are returned} -body {
    llength [flow_report::complaints "worst slack max 1.0\nWarning: There are 2 input ports missing set_input_delay.\n\[ERROR STA-0562\] bad flag\n"]
} -result 2

test complaints-none {a clean session has none} -body {
    flow_report::complaints "worst slack max 1.0\n\[INFO ODB-0227\] LEF file\n"
} -result {}

cleanupTests
