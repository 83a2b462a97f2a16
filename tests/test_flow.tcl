# GUNSAR flow report tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_measure.tcl]
set cases [file join $here cases]

proc case {name file} {
    return [file join $::cases $name $file]
}

proc sta_case {name} {
    return [flow::read_report [file join $::cases flow_sta $name] "timing log"]
}

# Routing violations
test drc-clean {a clean route after three repair passes counts none} -body {
    flow::drc_violations [case flow_clean 5_route_drc.rpt] [case flow_clean 5_2_route.log]
} -result 0
test drc-count {each entry of the report counts once} -body {
    flow::drc_violations [case flow_violations 5_route_drc.rpt] [case flow_violations 5_2_route.log]
} -result 3
test drc-garbled {a cut or foreign line fails} -body {
    flow::drc_violations [case flow_garbled 5_route_drc.rpt] [case flow_garbled 5_2_route.log]
} -returnCodes error -match glob -result {unreadable line 6 *}
test drc-mismatch {a report that disagrees with its log fails} -body {
    flow::drc_violations [case flow_mismatch 5_route_drc.rpt] [case flow_mismatch 5_2_route.log]
} -returnCodes error -match glob -result {*lists 3 violations, its log 5}
test drc-unfinished {a route that never completed fails} -body {
    flow::drc_violations [case flow_unfinished 5_route_drc.rpt] [case flow_unfinished 5_2_route.log]
} -returnCodes error -match glob -result {detailed routing did not complete*}
test drc-missing {a missing report fails} -body {
    flow::drc_violations [case flow_none 5_route_drc.rpt] [case flow_clean 5_2_route.log]
} -returnCodes error -match glob -result {no routing DRC report at *}

# Antenna violations
test antenna-clean {a clean check counts none} -body {
    flow::antenna_violations [case flow_clean 5_2_route.log]
} -result 0
test antenna-last {the last check after routing counts, not the first} -body {
    flow::antenna_violations [case flow_violations 5_2_route.log]
} -result 2
test antenna-last-rising {the last check counts when it is the larger} -body {
    flow::antenna_violations [case flow_antenna_rising 5_2_route.log]
} -result 4
test antenna-none {a log without an antenna check fails} -body {
    flow::antenna_violations [case flow_unfinished 5_2_route.log]
} -returnCodes error -match glob -result {no antenna check in *}
test antenna-missing {a missing log fails} -body {
    flow::antenna_violations [case flow_none 5_2_route.log]
} -returnCodes error -match glob -result {no routing log at *}

# Slack of one timing run
test slack-known {setup and hold slack are read from their own lines} -body {
    flow::slacks [sta_case slow.log]
} -result {setup 0.018 hold 1.080}
test slack-order {hold printed before setup is still read as hold} -body {
    flow::slacks [sta_case swapped.log]
} -result {setup 1.934 hold -0.212}
test slack-twice {two setup slacks in one run fail} -body {
    flow::slacks [sta_case twice.log]
} -returnCodes error -match glob -result {*2 worst max slacks, not one}
test slack-missing {a run without a hold slack fails} -body {
    flow::slacks [sta_case no_hold.log]
} -returnCodes error -match glob -result {*0 worst min slacks, not one}
test slack-infinite {an unconstrained run fails} -body {
    flow::slacks [sta_case infinite.log]
} -returnCodes error -match glob -result {unreadable worst max slack: INF}
test slack-garbled {a cut number fails} -body {
    flow::slacks [sta_case garbled.log]
} -returnCodes error -match glob -result {unreadable worst min slack: 1.0x5}
test slack-unannotated {nets without parasitics fail} -body {
    flow::slacks [sta_case unannotated.log]
} -returnCodes error -match glob -result {3 loaded nets have no parasitics}
test slack-error {an error of the timing run fails} -body {
    flow::slacks [sta_case error.log]
} -returnCodes error -match glob -result {the timing run failed: Error: *}

# Values printed by the flow
test printed-values {each requested value is found} -body {
    dict get [flow::printed_values "SLOW_LIB_FILES: /kit/slow.lib\nLOG_DIR: /work/logs\n" \
                  {SLOW_LIB_FILES LOG_DIR}] LOG_DIR
} -result /work/logs
test printed-empty {an empty value fails} -body {
    flow::printed_values "SLOW_LIB_FILES: \nLOG_DIR: /work/logs\n" {SLOW_LIB_FILES LOG_DIR}
} -returnCodes error -result {the flow printed no value of SLOW_LIB_FILES}

cleanupTests
