package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. meas runlog.tcl]

test usage-counts {every count of the report is read under its key} -body {
    runlog::usage [file join $cases run_usage.log]
} -result {equations 1835 points 23000 accepted 22012 rejected 988 iterations 91000}

test usage-missing-line {a log without the report fails} -body {
    runlog::usage [file join $cases run_tail.log]
} -returnCodes error -match glob -result {runlog: * has no line 'Circuit Equations'}

test usage-garbled {a count that is not a number fails} -body {
    runlog::usage [file join $cases run_usage_garbled.log]
} -returnCodes error -match glob -result {runlog: *unreadable count 'many' for Accepted timepoints}

test usage-missing-file {a missing log fails} -body {
    runlog::usage [file join $cases run_none.log]
} -returnCodes error -match glob -result {runlog: cannot read *}

cleanupTests
