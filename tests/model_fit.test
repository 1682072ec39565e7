package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. meas model_fit.tcl]

# S(f) = flicker^2 / f + white^2 at four frequencies, as density pairs
proc density_points {white flicker} {
    set points {}
    foreach frequency {0.5 1 2 5} {
        lappend points $frequency [expr {sqrt($flicker**2 / $frequency + $white**2)}]
    }
    return $points
}

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

# FIGURES
test figures-last-wins {a later line of a name replaces an empty one} -body {
    dict get [modelfit::figures [file join $cases model_log.txt] {lna_gain lna_pole leak_p_-2}] lna_pole
} -result 3213.5

test figures-names {names with a minus sign read} -body {
    dict get [modelfit::figures [file join $cases model_log.txt] {leak_p_-2}] leak_p_-2
} -result 3.1639E-15

test figures-empty {a failed meas that stays empty fails} -body {
    modelfit::figures [file join $cases model_log.txt] {sub_swing_low}
} -returnCodes error -match glob -result {*sub_swing_low is '', not a number}

test figures-absent {a name not in the log fails} -body {
    modelfit::figures [file join $cases model_log.txt] {sub_gain}
} -returnCodes error -match glob -result {*has no sub_gain}

test figures-missing-file {a missing log fails} -body {
    modelfit::figures [file join $cases no_such_log.txt] {lna_gain}
} -returnCodes error -match glob -result {modelfit: cannot read*}

# INPUT DENSITY
# 5 mV total with 3 mV of array A leaves 4 mV; 2.5 mV with 1.5 mV of B
# leaves 2 mV; a gain of 1000 refers both to the input.
test density-arrays-out {the arrays are taken out in power and the rest divided by the gain} -body {
    rounded [modelfit::input_density [file join $cases model_density.txt] 1000]
} -result {0.5 4e-06 2 2e-06}

test density-arrays-loud {arrays above the total fail} -body {
    modelfit::input_density [file join $cases model_density_arrays_loud.txt] 1000
} -returnCodes error -match glob -result {*arrays exceed the total}

test density-short-row {a row with a missing column fails} -body {
    modelfit::input_density [file join $cases model_density_short_row.txt] 1000
} -returnCodes error -match glob -result {*expected six columns}

test density-bad-gain {a gain of zero fails} -body {
    modelfit::input_density [file join $cases model_density.txt] 0
} -returnCodes error -match glob -result {*gain must be positive}

# NOISE FIT
test noise-fit-known {white and flicker terms come back} -body {
    rounded [modelfit::noise_fit [density_points 1e-7 5e-7]]
} -result {1e-07 5e-07}

test noise-fit-flicker-only {pure 1/f leaves a white term far below the flicker} -body {
    lassign [modelfit::noise_fit [density_points 0 5e-7]] white flicker
    list [expr {$white < 1e-12}] [format %.4g $flicker]
} -result {1 5e-07}

test noise-fit-rising {a density rising with frequency fails} -body {
    modelfit::noise_fit {0.5 1e-7 5 1e-6}
} -returnCodes error -match glob -result {*rises with frequency}

test noise-fit-one-point {one frequency is not enough} -body {
    modelfit::noise_fit {1 1e-7}
} -returnCodes error -match glob -result {*needs two frequencies}

# LEAKAGE LINE
# -10 fA at -0.1 V and +50 fA at +0.2 V: 200 fS through 10 fA
test leak-line {intercept and slope through two points} -body {
    rounded [modelfit::leak_line -0.1 -10e-15 0.2 50e-15]
} -result {1e-14 2e-13}

test leak-line-order {the points in the other order give the same line} -body {
    rounded [modelfit::leak_line 0.2 50e-15 -0.1 -10e-15]
} -result {1e-14 2e-13}

test leak-line-same {two points at one hold difference fail} -body {
    modelfit::leak_line 0.1 1e-15 0.1 2e-15
} -returnCodes error -match glob -result {*share one hold difference}

# HOLD LEAKAGE
# Each point is the hold difference and the currents that the holding sources
# feed into hold_p and hold_n. Sources that feed 30 fA into hold_p and 10 fA
# into hold_n hold nodes whose devices draw those currents out, so the model
# sees 20 fA leaving hold_p, and vd falls.
test hold-leak-sign {a source feeding hold_p gives a negative i_leak} -body {
    rounded [modelfit::hold_leakage {0.2 30e-15 10e-15} {-0.1 30e-15 10e-15} 0]
} -result {-2e-14 0}

test hold-leak-mismatch {the stated mismatch is drawn out of hold_p on top} -body {
    rounded [modelfit::hold_leakage {0.2 30e-15 10e-15} {-0.1 30e-15 10e-15} 50e-15]
} -result {-7e-14 0}

test hold-leak-hold-n {a source feeding hold_n gives a positive i_leak} -body {
    rounded [modelfit::hold_leakage {0.2 10e-15 40e-15} {-0.1 10e-15 40e-15} 0]
} -result {3e-14 0}

# fed difference 30 fA at +0.2 V and 0 at -0.1 V: 100 fS through 10 fA
test hold-leak-slope {a fed current that grows with vd gives a negative g_leak} -body {
    rounded [modelfit::hold_leakage {0.2 40e-15 10e-15} {-0.1 10e-15 10e-15} 0]
} -result {-1e-14 -1e-13}

test hold-leak-order {the points in the other order give the same line} -body {
    rounded [modelfit::hold_leakage {-0.1 10e-15 10e-15} {0.2 40e-15 10e-15} 0]
} -result {-1e-14 -1e-13}

test hold-leak-short {a point without its hold_n current fails} -body {
    modelfit::hold_leakage {0.2 40e-15} {-0.1 10e-15 10e-15} 0
} -returnCodes error -match glob -result {*a hold difference and two source currents*}

test hold-leak-garbled {a word in place of a current fails} -body {
    modelfit::hold_leakage {0.2 40e-15 nan-ish} {-0.1 10e-15 10e-15} 0
} -returnCodes error -match glob -result {*'nan-ish' is not a number}

# HOLD MOVE
# Allowance 4.5 mV for a transistor move of -18 mV, and the 3 mV floor for -2 mV
test move-miss {a model 2 mV past the transistors misses by 2 of 4.5 mV} -body {
    format %.2f [modelfit::move_miss -18.0 -20.0]
} -result 44.44

test move-miss-sign {a move of the wrong sign misses by eight allowances} -body {
    format %.2f [modelfit::move_miss -18.0 18.0]
} -result 800.00

test move-miss-floor {a small move is judged against 3 mV} -body {
    format %.2f [modelfit::move_miss -2.0 -4.0]
} -result 66.67

test move-miss-half {a model that moves half as far misses by two allowances} -body {
    format %.2f [modelfit::move_miss 20.0 10.0]
} -result 200.00

test move-miss-garbled {a word in place of a move fails} -body {
    modelfit::move_miss -18.0 {}
} -returnCodes error -match glob -result {*hold move '' is not a number}

# MODEL CARD
test card-line {parameters in order} -body {
    modelfit::card m heron_readout {a1 49.876543 g_cal 1.5e-9}
} -result {.model m heron_readout a1=49.8765 g_cal=1.5e-09}

test card-not-number {a parameter that is not a number fails} -body {
    modelfit::card m heron_readout {a1 {}}
} -returnCodes error -match glob -result {*parameter a1 is ''}

cleanupTests
