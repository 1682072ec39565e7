package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. meas flow_reports.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# ROUTING
test route-three {the last of three passes counts, and the report agrees} -body {
    flow::route_violations [case flow_route_three.log] [case flow_route_three.rpt]
} -result 3

test route-clean {a clean route with an empty report is zero} -body {
    flow::route_violations [case flow_route_clean.log] [case flow_route_clean.rpt]
} -result 0

test route-disagree {a report that lists fewer violations than the log fails} -body {
    flow::route_violations [case flow_route_three.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*lists 0 violations where the router reports 3}

test route-unfinished {a log that stops before detailed routing fails} -body {
    flow::route_violations [case flow_route_unfinished.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*has no detailed routing result}

test route-missing-report {a missing report fails} -body {
    flow::route_violations [case flow_route_clean.log] [case no_such_file.rpt]
} -returnCodes error -match glob -result {flow: cannot read*}

# ANTENNAS
test antenna-nets {violating nets, not pins, are counted} -body {
    flow::antenna_violations [case flow_route_three.log]
} -result 2

test antenna-clean {the last of two clean checks is zero} -body {
    flow::antenna_violations [case flow_route_clean.log]
} -result 0

test antenna-early {a check before the last routing pass fails} -body {
    flow::antenna_violations [case flow_route_antenna_early.log]
} -returnCodes error -match glob -result {*no antenna check after its last routing pass}

test antenna-none {a log without an antenna check fails} -body {
    flow::antenna_violations [case flow_route_unfinished.log]
} -returnCodes error -match glob -result {*has no antenna check}

# LAYOUT DRC
test drc-two {a width and a spacing error are two items} -body {
    flow::drc_items [case flow_drc_two.lyrdb]
} -result 2

test drc-clean {an empty item list is zero} -body {
    flow::drc_items [case flow_drc_clean.lyrdb]
} -result 0

test drc-cut {a database cut short fails} -body {
    flow::drc_items [case flow_drc_cut.lyrdb]
} -returnCodes error -match glob -result {*not a complete KLayout report database}

test drc-missing {a missing database fails} -body {
    flow::drc_items [case no_such_file.lyrdb]
} -returnCodes error -match glob -result {flow: cannot read*}

# SLACK
test slack-read {setup and hold are read from their own lines} -body {
    flow::slacks [case flow_slack_slow.log]
} -result {setup 9.3682 hold 0.6270}

test slack-worst-hold {hold is the worst when it is the smaller} -body {
    flow::worst_slack [flow::slacks [case flow_slack_slow.log]]
} -result 0.6270

test slack-worst-setup {a negative setup slack is the worst over a positive hold} -body {
    flow::worst_slack [flow::slacks [case flow_slack_setup_worse.log]]
} -result -0.0420

test slack-port-unconstrained {ports without delay and unconstrained endpoints fail} -body {
    flow::slacks [case flow_slack_port_unconstrained.log]
} -returnCodes error -match glob -result {*There are 4 input ports missing set_input_delay, There are 4 unconstrained endpoints}

test slack-unconstrained {an infinite slack from an unconstrained design fails} -body {
    flow::slacks [case flow_slack_unconstrained.log]
} -returnCodes error -match glob -result {*so no path is constrained}

test slack-garbled {a slack that is not a number fails} -body {
    flow::slacks [case flow_slack_garbled.log]
} -returnCodes error -match glob -result {*unreadable hold slack 'NaN'}

test slack-no-hold {a log without a hold line fails} -body {
    flow::slacks [case flow_slack_no_hold.log]
} -returnCodes error -match glob -result {*has 0 hold slack lines, not one}

test slack-missing {a missing log fails} -body {
    flow::slacks [case no_such_file.log]
} -returnCodes error -match glob -result {flow: cannot read*}

cleanupTests
