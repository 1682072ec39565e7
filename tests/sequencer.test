package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts sequencer.tcl]

# SEQUENCER::COUNT
test count-failed {two failed checks read as 2} -body {
    sequencer::count [file join $cases seq_two_failed.log] failures
} -result 2

test count-names {each count is read under its own name only} -body {
    set path [file join $cases seq_named_counts.log]
    list [sequencer::count $path failures] [sequencer::count $path unknown_outputs]
} -result {5 12}

test count-missing-file {a missing log fails} -body {
    sequencer::count [file join $cases no_such_log.log] failures
} -returnCodes error -match glob -result {sequencer: cannot read*}

test count-missing {a bench that stopped before its count fails} -body {
    sequencer::count [file join $cases seq_no_count.log] unknown_outputs
} -returnCodes error -match glob -result {*has no unknown_outputs}

test count-repeated {a count printed twice fails} -body {
    sequencer::count [file join $cases seq_two_counts.log] failures
} -returnCodes error -match glob -result {*failures 2 times}

test count-garbled {a word in place of the count fails} -body {
    sequencer::count [file join $cases seq_garbled.log] failures
} -returnCodes error -match glob -result {*unreadable failures 'x'}

# SEQUENCER::UNKNOWNS
test unknowns-sum {unknown registers add to unknown outputs} -body {
    sequencer::unknowns [file join $cases seq_unknown_state.log]
} -result {2 5 7}

test unknowns-state-missing {a reset bench that counts no registers fails} -body {
    sequencer::unknowns [file join $cases seq_outputs_only.log]
} -returnCodes error -match glob -result {*has no unknown_state}

test unknowns-garbled {a garbled register count fails} -body {
    sequencer::unknowns [file join $cases seq_state_garbled.log]
} -returnCodes error -match glob -result {*unreadable unknown_state 'n/a'}

cleanupTests
