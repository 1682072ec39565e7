package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. meas wave.tcl]
source [file join $here .. meas noise.tcl]
source [file join $here .. meas runlog.tcl]

# A cosine of 5 ms period from 0.5 V, decaying with 4 ms: its peaks beyond
# 50 mV are at 0, 2.5, 5 and 7.5 ms, alternating in sign.
proc ring_samples {} {
    set samples {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 1e-5}]
        lappend samples $time [expr {0.5 * exp(-$time / 4e-3) * cos(2 * acos(-1) * $time / 5e-3)}]
    }
    return $samples
}

proc negated {samples} {
    set out {}
    foreach {time value} $samples {
        lappend out $time [expr {-$value}]
    }
    return $out
}

# WAVE::READ
test read-pairs {a two-column file reads as time value pairs} -body {
    lrange [wave::read [file join $cases settle_below.txt]] 0 3
} -result {0.000 -0.600 0.001 -0.300}

test read-missing {a missing file fails} -body {
    wave::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {wave: cannot read*}

test read-garbled {a word in place of a number fails} -body {
    wave::read [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-backward {time that runs back fails} -body {
    wave::read [file join $cases backward_wave.txt]
} -returnCodes error -match glob -result {*time does not rise*}

# WAVE::CROSSINGS
test crossings-ring {a ring with four peaks beyond 50 mV crosses three times} -body {
    wave::crossings [ring_samples] 0.05
} -result 3

test crossings-threshold {doubling the threshold from 0.1 to 0.2 drops a crossing} -body {
    set samples [ring_samples]
    list [wave::crossings $samples 0.1] [wave::crossings $samples 0.2]
} -result {2 1}

test crossings-sign {the count does not depend on the sign of the ring} -body {
    wave::crossings [negated [ring_samples]] 0.05
} -result 3

test crossings-settle {settling from below with a small overshoot counts nothing} -body {
    wave::crossings [wave::read [file join $cases settle_below.txt]] 0.05
} -result 0

test crossings-one {one overshoot from below through the band counts one} -body {
    wave::crossings {0 -0.3 1 -0.1 2 0.08 3 0.01} 0.05
} -result 1

test crossings-bad-threshold {a zero threshold fails} -body {
    wave::crossings {0 1 1 -1} 0
} -returnCodes error -result {wave: threshold must be positive}


# WAVE::EDGE AND WAVE::SETTLE
test edge-rise-fall {a pulse from 1 to 3 s rises and falls at the half level} -body {
    set pulse {0 0 1 0 1.2 1.8 3 1.8 3.2 0 4 0}
    list [wave::edge $pulse 0.9 rise] [wave::edge $pulse 0.9 fall]
} -result {1.1 3.1}

test edge-none {no fall in a rising ramp fails} -body {
    wave::edge {0 0 1 1} 0.5 fall
} -returnCodes error -result {wave: no fall through 0.5}

test settle-ring {the 4 ms ring stays within 50 mV from the sample after its last peak beyond} -body {
    set settled [wave::settle [ring_samples] 0.05]
    expr {$settled > 0.0075 && $settled < 0.0095}
} -result 1

test settle-sign {settling does not depend on the sign of the error} -body {
    expr {[wave::settle [ring_samples] 0.05] == [wave::settle [negated [ring_samples]] 0.05]}
} -result 1

test settle-band {a wider band settles earlier} -body {
    set samples {0 -0.6 1 -0.3 2 -0.1 3 -0.02 4 0.01}
    list [wave::settle $samples 0.05] [wave::settle $samples 0.2]
} -result {3 2}

test settle-inside {a value inside the band throughout settles at the first sample} -body {
    wave::settle {0.5 0.01 1 -0.02 2 0.0} 0.03
} -result 0.5

test settle-never {a value outside the band at the end fails} -body {
    wave::settle {0 0.01 1 0.2} 0.03
} -returnCodes error -result {wave: still outside the band at the last sample}

# NOISE
test noise-instance {a device's own lines are not added again} -body {
    set totals [noise::read_totals [file join $cases noise_totals.txt]]
    noise::instance_total $totals xsens_a
} -result 0.003

test noise-referred {5 mV total less 3 mV of arrays is 4 mV, over a gain of 1000} -body {
    set totals [noise::read_totals [file join $cases noise_totals.txt]]
    format %.6g [noise::input_referred $totals {xsens_a xsens_b} 1000]
} -result 4e-06

# NOISE::BLOCKS
# xcore: 3 mV of a transistor and 4 mV of a resistor, 5 mV together; xtrim:
# 1 and 2 mV; the array stays under its bench instance.
test noise-blocks {devices sum in power under their block, without their own lines} -body {
    set totals [noise::read_totals [file join $cases noise_blocks.txt]]
    lmap {block value} [noise::blocks $totals] {list $block [format %.4g $value]}
} -result {{xsens_a 0.003} {xcore 0.005} {xtrim 0.002236}}

# The same under the partition levels: xcore 5 mV, cal_core's two leaves
# 1 and 2 mV under xcal, bias_ref 0.6 and 0.8 mV, and the leg switch, a kit
# device placed directly in the shared core.
test noise-blocks-levels {blocks are found below the zone and the shared core} -body {
    set totals [noise::read_totals [file join $cases noise_blocks_zone.txt]]
    lsort -index 0 [lmap {block value} [noise::blocks $totals] {list $block [format %.4g $value]}]
} -result {{xcal 0.002236} {xcore 0.005} {xleg 1e-05} {xref 0.001} {xsens_a 0.003}}

test noise-blocks-clash {one block name under two levels fails} -body {
    noise::blocks [noise::read_totals [file join $cases noise_blocks_clash.txt]]
} -returnCodes error -result {noise: block xcore lies under both xdut.xzone.xcore and xdut.xshared.xcore}

test noise-blocks-empty {totals with no device fail} -body {
    noise::blocks [dict create onoise_total 1e-3]
} -returnCodes error -match glob -result {*no device noise*}

test noise-contributors {devices loudest first, without their own lines} -body {
    set totals [noise::read_totals [file join $cases noise_totals.txt]]
    noise::contributors $totals 2
} -result {{xdut.xlna_a.m1 4.000000e-03} {xsens_a.xm1 3.000000e-03}}

test noise-contributors-bench {bench instances are left out} -body {
    set totals [noise::read_totals [file join $cases noise_totals.txt]]
    noise::contributors $totals 5 {xsens_a xsens_b}
} -result {{xdut.xlna_a.m1 4.000000e-03}}

test noise-gain-mean {the band gain is the mean of the file} -body {
    noise::mean_gain [file join $cases gain_band.txt]
} -result 1000.0

test noise-no-instance {an instance with no devices fails} -body {
    set totals [noise::read_totals [file join $cases noise_totals.txt]]
    noise::instance_total $totals xsens_c
} -returnCodes error -result {noise: no device noise under xsens_c}

test noise-garbled {an unreadable line fails} -body {
    noise::read_totals [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*cannot read 'onoise_total.m.xsens_a.xm1 = n/a'}

test noise-no-total {a file without onoise_total fails} -body {
    noise::read_totals [file join $cases noise_no_total.txt]
} -returnCodes error -match glob -result {*has no onoise_total}

test noise-missing {a missing file fails} -body {
    noise::read_totals [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {noise: cannot read*}

test noise-excess {bench devices louder than the total fail} -body {
    noise::input_referred [dict create onoise_total 1e-3 onoise_total.m.xsens_a.xm1 2e-3] xsens_a 1000
} -returnCodes error -result {noise: bench devices exceed the total output noise}

# RUNLOG
test runlog-last {the last analysis time of the log is taken} -body {
    runlog::cpu_seconds [file join $cases run_tail.log]
} -result 812.25

test runlog-none {a log without an analysis time fails} -body {
    runlog::cpu_seconds [file join $cases run_no_time.log]
} -returnCodes error -match glob -result {*has no analysis time}

test runlog-transient-op {an op by the transient fallback is counted} -body {
    list [runlog::transient_ops [file join $cases run_transient_op.log]] \
        [runlog::transient_ops [file join $cases run_tail.log]]
} -result {1 0}

test runlog-transient-missing {a missing log fails} -body {
    runlog::transient_ops [file join $cases no_such.log]
} -returnCodes error -match glob -result {runlog: cannot read*}

test runlog-missing {a missing log fails} -body {
    runlog::cpu_seconds [file join $cases no_such.log]
} -returnCodes error -match glob -result {runlog: cannot read*}

cleanupTests
