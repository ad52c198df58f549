# Sequencer flow report tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow run.tcl]
set cases [file join $root tests cases]

proc worst_pair {name} {
    global cases
    set slack [seq_flow::corner_slack [file join $cases $name]]
    return [list [seq_flow::worst $slack setup] [seq_flow::worst $slack hold]]
}

test slack-known {setup from the slow corner and hold from the fast one} -body {
    worst_pair seq_flow_slack.rpt
} -result {79.2428 0.1241}

test slack-swapped {the same worst with the corners in the other order} -body {
    worst_pair seq_flow_slack_swapped.rpt
} -result {79.2428 0.1241}

test slack-negative {negative slack is the worst and keeps its sign} -body {
    worst_pair seq_flow_slack_negative.rpt
} -result {-1.5000 -0.0500}

test slack-corners {each corner keeps its own figures} -body {
    dict get [seq_flow::corner_slack [file join $cases seq_flow_slack.rpt]] fast
} -result {setup 79.7056 hold 0.1241}

test slack-missing {a missing report fails} -body {
    seq_flow::corner_slack [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {no corner slack report *}

test slack-garbled {a letter in a number fails} -body {
    seq_flow::corner_slack [file join $cases seq_flow_slack_garbled.rpt]
} -returnCodes error -match glob -result {*garbled line 'fast 79.7O56 0.1241'}

test slack-one-corner {a report without the fast corner fails} -body {
    seq_flow::corner_slack [file join $cases seq_flow_slack_one_corner.rpt]
} -returnCodes error -match glob -result {*no line for corner fast}

test slack-untimed {a corner with no timed path fails} -body {
    seq_flow::corner_slack [file join $cases seq_flow_slack_untimed.rpt]
} -returnCodes error -match glob -result {*corner fast has no timed path}

test slack-header {a report of another kind fails} -body {
    seq_flow::corner_slack [file join $cases seq_flow_route.json]
} -returnCodes error -match glob -result {*unexpected header '\{'}

test route-known {the final count is read, not an iteration's} -body {
    seq_flow::route_violations [file join $cases seq_flow_route.json]
} -result 3

test route-repaired {after an antenna repair the last route counts} -body {
    seq_flow::route_violations [file join $cases seq_flow_route_repaired.json]
} -result 1

test route-missing-file {missing metrics fail} -body {
    seq_flow::route_violations [file join $cases no_such_metrics.json]
} -returnCodes error -match glob -result {no detailed-route metrics *}

test route-missing-key {metrics without the final count fail} -body {
    seq_flow::route_violations [file join $cases seq_flow_route_missing.json]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors}

test route-garbled {a count that is not a number fails} -body {
    seq_flow::route_violations [file join $cases seq_flow_route_garbled.json]
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors is '"n/a"'}

cleanupTests
