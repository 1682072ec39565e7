package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project meas net_connections.tcl]

proc counts {name cell} {
    nets::count [text::slurp [file join $::cases $name] test] $cell
}

proc check {args} {
    set status [catch {exec tclsh [file join $::project scripts netlist_check.tcl] {*}$args 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

# NETS::COUNT
test count-small {ports count once, a continuation joins its line, parameters are no nets} -body {
    set counts [counts nets_small.spice pair]
    lmap net {a b out vdd vss mid} {dict get $counts $net}
} -result {3 2 3 2 6 3}

test count-kit-device {the model name of a kit device is no net} -body {
    dict exists [counts nets_small.spice pair] sky130_fd_pr__nfet_01v8
} -result 0

test count-second-cell {the second subcircuit is counted apart} -body {
    counts nets_small.spice other
} -result {x 2 y 2}

test count-missing-cell {a cell that is not in the file fails} -body {
    counts nets_small.spice nothing
} -returnCodes error -result {nets: no subcircuit nothing}

test count-no-ends {a subcircuit without .ends fails} -body {
    counts nets_no_ends.spice pair
} -returnCodes error -result {nets: subcircuit pair has no .ends}

test count-garbled {an element the check cannot read fails} -body {
    counts nets_garbled.spice pair
} -returnCodes error -match glob -result {nets: unknown element*}

test count-missing-file {a missing netlist fails} -body {
    counts nets_none.spice pair
} -returnCodes error -match glob -result {test: cannot read *}

# NETS::SINGLE
test single-found {a net on one pin is found, in name order} -body {
    nets::single {z 1 a 3 b 1}
} -result {b z}

test single-probe {a listed probe is left out} -body {
    nets::single {z 1 a 3 b 1} {z}
} -result {b}

test single-stale-probe {a listed probe with more connections fails} -body {
    nets::single {z 1 a 3 b 1} {a}
} -returnCodes error -result {nets: listed probe a is not a net with one connection}

# THE CHECK ON THE NETLISTS
test zone-without-vref {a zone whose ports leave out vref is caught on vref alone} -body {
    check [file join $cases nets_zone_without_vref.spice] heron_zone {hold_p hold_n}
} -result {1 {heron_zone: FAILED, single connection on vref}}

test zone-without-probes {without its listed probes the zone fails on the hold nodes} -body {
    check [file join $project netlist heron_zone.spice] heron_zone {}
} -result {1 {heron_zone: FAILED, single connection on hold_n, hold_p}}

test project-passes {the project's own netlists pass} -body {
    set status [catch {exec tclsh [file join $project scripts netlist_check.tcl] 2>@1} output]
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {netlist check: PASS}}

cleanupTests
