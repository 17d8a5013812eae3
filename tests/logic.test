package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require logic

proc case {name} {
    set fh [open [file join $::root tests cases $name] r]
    set text [read $fh]
    close $fh
    return $text
}

# testbench log
test logic-failures-pass {a clean log gives no failures} -body {
    logic::failures [case logic_tb_pass.log]
} -result 0

test logic-failures-count {three listed failures give three} -body {
    logic::failures [case logic_tb_fail.log]
} -result 3

test logic-failures-mismatch {a summary that disagrees with the listed failures fails} -body {
    logic::failures [case logic_tb_mismatch.log]
} -returnCodes error -match glob -result {*gives 2 failures, the log lists 1}

test logic-failures-garbled {a count that is not a number fails} -body {
    logic::failures [case logic_tb_garbled.log]
} -returnCodes error -match glob -result {*not a count}

test logic-failures-short {a bench that made few checks fails} -body {
    logic::failures [case logic_tb_short.log]
} -returnCodes error -match glob -result {*12 checks*}

test logic-failures-crash {a log without its summary fails} -body {
    logic::failures [case logic_tb_crash.log]
} -returnCodes error -match glob -result {*0 summary lines*}

test logic-failures-twice {two summaries fail} -body {
    logic::failures [case logic_tb_pass.log][case logic_tb_pass.log]
} -returnCodes error -match glob -result {*2 summary lines*}

# reset test log
test logic-unknown-pass {a clean reset test gives no unknown bits} -body {
    logic::unknown_outputs [case logic_reset_pass.log]
} -result 0

test logic-unknown-count {three unknown bits in one sample give three} -body {
    logic::unknown_outputs [case logic_reset_unknown.log]
} -result 3

test logic-unknown-stuck {a reset test in which the sequence never ran fails} -body {
    logic::unknown_outputs [case logic_reset_stuck.log]
} -returnCodes error -match glob -result {*did not run*}

test logic-unknown-wrong-log {the testbench's log is not the reset test's} -body {
    logic::unknown_outputs [case logic_tb_pass.log]
} -returnCodes error -match glob -result {*0 summary lines*}

# detailed route and antennas
test logic-route-clean {the last iteration's count is taken} -body {
    logic::route_violations [case route_clean.log] [case route_clean.rpt]
} -result 0

test logic-route-dirty {two violations left, two in the report} -body {
    logic::route_violations [case route_dirty.log] [case route_dirty.rpt]
} -result 2

test logic-route-report-mismatch {a log and a report that disagree fail} -body {
    logic::route_violations [case route_dirty.log] [case route_clean.rpt]
} -returnCodes error -match glob -result {*ends at 2 violations, its report lists 0}

test logic-route-crash {a router that stopped before its count fails} -body {
    logic::route_violations [case route_crash.log] [case route_clean.rpt]
} -returnCodes error -match glob -result {*no violation count*}

test logic-antenna-last {the last antenna check is taken} -body {
    list [logic::antenna_violations [case route_clean.log]] \
        [logic::antenna_violations [case route_dirty.log]]
} -result {0 2}

test logic-antenna-missing {a log without an antenna check fails} -body {
    logic::antenna_violations [case route_crash.log]
} -returnCodes error -match glob -result {*no antenna check*}

# slack over the corners
test logic-slack-known {worst setup and hold of a known report} -body {
    list [logic::worst_slack [case slack_known.log] setup {slow fast}] \
        [logic::worst_slack [case slack_known.log] hold {slow fast}]
} -result {77.2041 0.1005}

test logic-slack-swapped {the worst is found with the corners' values swapped} -body {
    list [logic::worst_slack [case slack_swapped.log] setup {slow fast}] \
        [logic::worst_slack [case slack_swapped.log] hold {slow fast}]
} -result {-0.3120 0.1005}

test logic-slack-corner-order {the order of the corners asked for does not matter} -body {
    logic::worst_slack [case slack_swapped.log] setup {fast slow}
} -result -0.3120

test logic-slack-missing-corner {a corner without its slack fails} -body {
    logic::worst_slack [case slack_one_corner.log] setup {slow fast}
} -returnCodes error -match glob -result {*no setup slack for corner fast}

test logic-slack-garbled {a slack that is not a number fails} -body {
    logic::worst_slack [case slack_garbled.log] hold {slow fast}
} -returnCodes error -match glob -result {*unreadable slack line*}

test logic-slack-untimed {sta's infinite slack of an untimed design fails} -body {
    logic::worst_slack [case slack_untimed.log] setup {slow fast}
} -returnCodes error -match glob -result {*no timed path}

test logic-slack-twice {two slacks for one corner fail} -body {
    logic::worst_slack [case slack_known.log][case slack_known.log] setup {slow fast}
} -returnCodes error -match glob -result {*two setup slacks*}

test logic-slack-empty {an empty report fails} -body {
    logic::worst_slack "" hold {slow fast}
} -returnCodes error -match glob -result {*no hold slack for corner slow}

cleanupTests
