package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts logic_log.tcl]

test failures-known {the failed count is read, not the passed one} -body {
    logic_log::failures "check a\n41 passed, 2 failed\n"
} -result 2

test failures-zero {a clean run reads zero} -body {
    logic_log::failures "12 passed, 0 failed"
} -result 0

test failures-missing {a log without a closing line fails} -body {
    logic_log::failures "VCD info: dumpfile\n"
} -returnCodes error -match glob -result {no single closing line*}

test failures-garbled {a garbled count fails} -body {
    logic_log::failures "12 passed, x failed"
} -returnCodes error -match glob -result {no single closing line*}

test failures-empty {a bench that ran no check fails} -body {
    logic_log::failures "0 passed, 0 failed"
} -returnCodes error -match glob -result {*ran no check*}

test unknown-known {the unknown count is read} -body {
    logic_log::unknown_outputs "reset released\nunknown_outputs = 3\n"
} -result 3

test unknown-missing {a log without the count fails} -body {
    logic_log::unknown_outputs "reset released\n"
} -returnCodes error -match glob -result {no single line*}

cleanupTests
