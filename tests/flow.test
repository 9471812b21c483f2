# Report readers of meas/flow.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas flow.tcl]
set cases [file join $root tests cases]

test flow-1.1 {route violations from metric and report} -body {
    flow_run::route_violations [file join $cases flow_route_known.json] [file join $cases flow_route_known.rpt]
} -result 2

test flow-1.2 {a clean route with an empty report} -body {
    flow_run::route_violations [file join $cases flow_route_clean.json] [file join $cases flow_route_clean.rpt]
} -result 0

test flow-1.3 {slack read from an STA log} -body {
    list [flow_run::slack [file join $cases flow_sta_known.log] setup_slack_ns] \
        [flow_run::slack [file join $cases flow_sta_known.log] hold_slack_ns]
} -result {797.6787 -0.0125}

test flow-2.1 {a garbled metrics file is refused} -body {
    flow_run::route_violations [file join $cases flow_route_garbled.json] [file join $cases flow_route_known.rpt]
} -returnCodes error -match glob -result {unreadable *}

test flow-2.2 {a missing report is refused} -body {
    flow_run::route_violations [file join $cases flow_route_known.json] [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {missing *}

test flow-2.3 {metric and report that disagree are refused} -body {
    flow_run::route_violations [file join $cases flow_route_known.json] [file join $cases flow_route_clean.rpt]
} -returnCodes error -match glob -result {*lists 0 violations*}

test flow-2.4 {a slack that is no number is refused} -body {
    flow_run::slack [file join $cases flow_sta_truncated.log] hold_slack_ns
} -returnCodes error -match glob -result {*0 'hold_slack_ns = N' lines}

test flow-2.5 {a missing STA log is refused} -body {
    flow_run::slack [file join $cases no_such.log] setup_slack_ns
} -returnCodes error -match glob -result {missing *}

cleanupTests
