package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project meas analysis_time.tcl]
set scratch [file join $project build tests bench_cpu]

# A spec folder whose runs take the given case logs: {bench/run case ...}
proc spec_folder {name runs} {
    set spec [file join $::scratch $name spec]
    file delete -force [file join $::scratch $name]
    foreach {run log} $runs {
        file mkdir [file join $spec $run]
        file copy [file join $::cases $log] [file join $spec $run run.log]
    }
    return $spec
}

test collect-sum {runs of a bench add up, and the longest is named} -body {
    set spec [spec_folder sum {readout/tt run_tail.log readout/fast_hot run_short.log gain/tt run_short.log}]
    benchcpu::collect $spec
} -result {gain {1 40.5 0 40.5 tt} readout {2 852.75 0 812.25 tt}}

test collect-order {the longest run is found in either order} -body {
    set spec [spec_folder order {readout/a_first run_short.log readout/b_second run_tail.log}]
    lindex [dict get [benchcpu::collect $spec] readout] end
} -result b_second

test collect-link {a link back to the project in a run folder is not followed} -body {
    set spec [spec_folder link {model/tt run_short.log}]
    file link -symbolic [file join $spec model tt project] $project
    benchcpu::collect $spec
} -result {model {1 40.5 0 40.5 tt}}

test collect-untimed {a log without an analysis time is counted apart} -body {
    set spec [spec_folder untimed {model/tt run_no_time.log model/tt/deck run_short.log}]
    dict get [benchcpu::collect $spec] model
} -result {2 40.5 1 40.5 tt/deck}

test collect-garbled {an unreadable time fails} -body {
    set spec [spec_folder garbled {gain/tt run_garbled_time.log}]
    benchcpu::collect $spec
} -returnCodes error -match glob -result {runlog: *unreadable analysis time 'fast'}

test collect-missing {a configuration that left no spec folder fails} -body {
    benchcpu::collect [file join $scratch none spec]
} -returnCodes error -match glob -result {benchcpu: no folder *}

test collect-empty {a spec folder without a bench fails} -body {
    file mkdir [file join $scratch empty spec]
    benchcpu::collect [file join $scratch empty spec]
} -returnCodes error -match glob -result {benchcpu: no bench runs in *}

test table-order {the heaviest bench comes first} -body {
    benchcpu::table {gain {1 40.5 0 40.5 tt} readout {2 852.75 1 812.25 tt}}
} -result [list \
    "  readout             2 runs     852.8 s   longest   812.2 s (tt)   1 without an analysis time" \
    "  gain                1 runs      40.5 s   longest    40.5 s (tt)"]

file delete -force $scratch
cleanupTests
