package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. meas record_checks.tcl]

# Rows of a case with one value replaced at a time; the columns after time
# are out vref cal preset ready quiet input.
proc with {rows time name value} {
    set column [expr {[lsearch -exact {out vref cal preset ready quiet input} $name] + 1}]
    set index [lsearch -exact -real -index 0 $rows $time]
    if {$index < 0} {
        error "no row at $time"
    }
    lset rows $index $column $value
    return $rows
}

proc failures {rows interval} {
    lindex [record::check $rows $interval 0.15 1.65] 0
}

proc clean {} {
    record::read [file join $::cases record_clean.txt]
}

proc overdue {} {
    record::read [file join $::cases record_overdue.txt]
}

# READ
test read-rows {each row holds time and the seven values} -body {
    lindex [clean] 3
} -result {0.080 0.901 0.9 0.0 0.0 1.8 1.8 0}

test read-missing {a missing file fails} -body {
    record::read [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {record: cannot read*}

test read-garbled {a word in place of a number fails} -body {
    record::read [file join $cases record_garbled.txt]
} -returnCodes error -match glob -result {*line 5: not a number: 'n/a'}

test read-short {a row with a column missing fails} -body {
    record::read [file join $cases record_short_row.txt]
} -returnCodes error -match glob -result {*line 5: expected 14 columns, got 13}

test read-disagree {time columns that disagree fail} -body {
    record::read [file join $cases record_time_disagree.txt]
} -returnCodes error -match glob -result {*line 5: time columns disagree}

test read-backward {time that runs back fails} -body {
    record::read [file join $cases record_backward.txt]
} -returnCodes error -match glob -result {*time does not rise}

test read-one-row {a single row fails} -body {
    record::read [file join $cases record_one_row.txt]
} -returnCodes error -match glob -result {*fewer than two rows}

# EDGES
test edges-hold {hold edges interpolate the threshold crossing of cal} -body {
    lmap time [record::edges [clean] cal fall] {format %.4f $time}
} -result {0.0756 0.5856 1.1056}

test edges-start {recalibrations start where cal rises after the first hold edge} -body {
    lmap time [record::edges [clean] cal rise] {format %.4f $time}
} -result {0.0044 0.5772 1.0944}

# CLEAN RECORD
test clean-none {the clean record fails no check and holds two recalibrations} -body {
    lrange [record::check [clean] 1 0.15 1.65] 0 1
} -result {{} 2}

test held-worst {the held error is the largest distance from vref just after a hold edge, 1 mV} -body {
    format %.4f [lindex [record::check [clean] 1 0.15 1.65] 2]
} -result 0.0010

test held-order {the larger of 25 mV above and 28 mV below is taken in either order} -body {
    set first [with [with [clean] 0.080 out 0.925] 1.110 out 0.872]
    set second [with [with [clean] 0.080 out 0.872] 1.110 out 0.925]
    lmap rows [list $first $second] {format %.4f [lindex [record::check $rows 1 0.15 1.65] 2]}
} -result {0.0280 0.0280}

test held-none {a record that is never ready without input fails} -body {
    set rows [clean]
    foreach time {0.080 0.300 0.575 0.590 1.000 1.090 1.110 1.500} {
        set rows [with $rows $time ready 0.0]
    }
    failures $rows 0
} -result {{ready never high with no input just after a hold edge}}

test clean-no-hold {a record in which cal never falls fails} -body {
    set rows [clean]
    foreach time {0.010 0.070 0.580 1.100} {
        set rows [with $rows $time cal 0.0]
    }
    failures $rows 1
} -result {{no hold edge: cal never falls}}

# OUTPUT RANGE
test band-above {35 mV above vref just after a hold edge fails} -body {
    failures [with [clean] 0.590 out 0.935] 1
} -result {{out 35.0 mV from vref, more than 30.0 mV, after the hold edge at 0.5856 s}}

test band-below {35 mV below vref fails as well} -body {
    llength [failures [with [clean] 0.590 out 0.865] 1]
} -result 1

test band-inside {25 mV from vref passes} -body {
    failures [with [with [clean] 0.080 out 0.925] 1.110 out 0.875] 1
} -result {}

test band-input {an input excuses the offset} -body {
    failures [with [with [clean] 0.590 out 0.965] 0.590 input 0.06] 1
} -result {}

test band-not-ready {ready low excuses the offset} -body {
    failures [with [with [clean] 0.590 out 0.965] 0.590 ready 0.0] 1
} -result {}

test band-two-holds {two hold edges off vref count twice} -body {
    llength [failures [with [with [clean] 0.080 out 0.95] 1.110 out 0.85] 1]
} -result 2

test band-drift {drift between recalibrations is judged by the rails alone} -body {
    failures [with [clean] 0.300 out 0.965] 1
} -result {}

test rail-low {out near the low rail after the hold edge fails} -body {
    failures [with [clean] 0.900 out 0.12] 1
} -result {{out on a rail while ready from 0.9000 s to 0.9000 s}}

test rail-blind {out on a rail with ready low is reported, not failed} -body {
    set rows [with [with [clean] 0.900 out 0.12] 0.900 ready 0.0]
    lassign [record::check $rows 1 0.15 1.65] failures - - blind
    list $failures $blind
} -result {{} {{out on a rail with ready low from 0.9000 s to 0.9000 s}}}

test rail-high {out near the high rail fails} -body {
    llength [failures [with [clean] 0.900 out 1.68] 1]
} -result 1

test rail-power-up {out low before the first hold edge passes} -body {
    failures [with [clean] 0.010 out 0.0] 1
} -result {}

# RECALIBRATION STARTS
test start-quiet-low {a recalibration that starts long after quiet fell fails} -body {
    set rows [clean]
    foreach time {0.300 0.575 0.580} {
        set rows [with $rows $time quiet 0.0]
    }
    failures $rows 1
} -result {{recalibration started at 0.5772 s while quiet was low}}

test start-quiet-falls {quiet that falls as cal rises passes} -body {
    failures [with [clean] 0.580 quiet 0.0] 1
} -result {}

test start-latency {quiet that fell 0.94 ms before cal rose is within the latency} -body {
    failures [record::read [file join $cases record_quiet_edge.txt]] 1
} -result {}

test start-past-latency {quiet that fell 1.44 ms before cal rose fails} -body {
    set rows [record::read [file join $cases record_quiet_edge.txt]]
    failures [with $rows 0.5760 quiet 0.0] 1
} -result {{recalibration started at 0.5772 s while quiet was low}}

# OVERDUE
test overdue-falls {ready that falls two intervals after the hold edge passes} -body {
    failures [overdue] 1
} -result {}

test overdue-high {ready high past two intervals at code 1 fails} -body {
    failures [with [overdue] 1.080 ready 1.8] 1
} -result {{ready high at 1.0800 s, a recalibration overdue since 1.0756 s}}

test overdue-late {ready high until 1.5 s fails, not only just after the due time} -body {
    set rows [with [with [overdue] 1.080 ready 1.8] 1.500 ready 1.8]
    llength [failures [with $rows 1.070 ready 0.0] 1]
} -result 1

test overdue-code-2 {at code 2 the same ready is not yet overdue} -body {
    failures [with [with [overdue] 1.080 ready 1.8] 1.500 ready 1.8] 2
} -result {}

test overdue-off {code 0 has no overdue check} -body {
    failures [with [with [overdue] 1.080 ready 1.8] 1.500 ready 1.8] 0
} -result {}

test overdue-bad-code {an interval code of 8 fails} -body {
    record::check [overdue] 8 0.15 1.65
} -returnCodes error -result {record: interval code must be 0 to 7, got '8'}

# REPEATS
# In the clean record quiet is low from 0.8 to 1.0 s, inside the window of
# the recalibration held at 0.5856 s, and returns at 1.0932 s; cal rises
# again 1.2 ms later.
test repeat-clean {the clean record holds one repeat, in time} -body {
    lassign [record::check [clean] 1 0.15 1.65] failures - - - repeats
    list $failures $repeats
} -result {{} 1}

test repeat-missing {no cal rise after quiet returns fails} -body {
    set rows [clean]
    foreach time {1.093 1.0935 1.100} {
        set rows [with $rows $time cal 0.0]
    }
    failures $rows 1
} -result {{recalibration with hold edge at 0.5856 s not repeated within 2.0 ms of quiet returning at 1.0932 s}}

test repeat-late {cal rising 3.1 ms after quiet returns fails} -body {
    failures [with [clean] 1.093 quiet 1.8] 1
} -result {{recalibration with hold edge at 0.5856 s not repeated within 2.0 ms of quiet returning at 1.0913 s}}

test repeat-outside {quiet low only after the window asks for no repeat} -body {
    set rows [clean]
    foreach time {0.800 0.900 1.000} {
        set rows [with $rows $time quiet 1.8]
    }
    lassign [record::check $rows 1 0.15 1.65] failures - - - repeats
    list $failures $repeats
} -result {{} 0}

test repeat-power-up {quiet low after the power-up hold edge asks for no repeat} -body {
    set rows [with [with [clean] 0.300 quiet 0.0] 0.575 quiet 0.0]
    set rows [with $rows 0.580 quiet 0.0]
    lindex [record::check $rows 1 0.15 1.65] 4
} -result 1

test rails-order {rails given the wrong way round fail} -body {
    record::check [overdue] 1 1.65 0.15
} -returnCodes error -result {record: the low rail must lie below the high rail}

cleanupTests
