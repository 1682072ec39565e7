package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
source [file join $root scripts budget.tcl]

set scratch_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] heron_budget_test_[pid]]
file mkdir $scratch_dir

proc scratch {name} {
    set path [file join $::scratch_dir $name]
    file delete -force $path
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# NETLIST VARIANTS
# Each variant is written in a scratch root holding the project's three
# netlist levels, with one of them replaced by a case where asked.
proc variant {mode {replace {}}} {
    global root cases
    set folder [scratch root_$mode]
    file mkdir [file join $folder netlist]
    foreach level {heron_readout heron_zone shared_core} {
        file copy [file join $root netlist $level.spice] [file join $folder netlist]
    }
    dict for {level case} $replace {
        file delete [file join $folder netlist $level.spice]
        if {$case ne ""} {
            file copy [file join $cases $case] [file join $folder netlist $level.spice]
        }
    }
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh [file join $root scripts variant_netlist.tcl] $mode out.spice} message]
    cd $here
    if {$status} {
        error $message
    }
    return [slurp [file join $folder out.spice]]
}

test variant-split {each block with a vdd pin takes it through a source of its own in the top cell} -body {
    set text [variant split]
    list [regexp -line {^xcore sens_a sens_b out_a out_b ib_lna_a ib_lna_b vdd_core vss lna_core$} $text] \
        [regexp -line {^xota in vref drive ib_ota_on vdd_ota vss cal_ota$} $text] \
        [lsort [regexp -all -inline -line {^vsupply_\w+(?= vdd_\w+ vdd dc 0 ac 0$)} $text]] \
        [regexp {vsupply_sub_fb|vsupply_leg } $text]
} -result {1 1 {vsupply_array vsupply_cal vsupply_core vsupply_legs vsupply_ota vsupply_ref vsupply_sub} 0}

test variant-split-levels {the zone and the shared core pass their blocks' supplies up} -body {
    set text [variant split]
    list [regexp -line {^\.subckt heron_zone_split .* cal vdd_legs vdd_array vdd_core vdd_sub vdd_cal$} $text] \
        [regexp -line {^xzone vdd vss .* cal vdd_legs vdd_array vdd_core vdd_sub vdd_cal heron_zone_split$} $text] \
        [regexp -line {^xshared .* enable|^xshared vdd vss iref vref out drive v_mid vbp vbc cal vdd_ref vdd_ota shared_core_split$} $text] \
        [regexp -line {^xcal drive v_mid preset cal hold_p hold_n sens_a sens_b ib_hold ib_trim vdd_cal vss cal_core$} $text]
} -result {1 1 1 1}

test variant-masked {each block sits in a wrapper switched by a parameter of the top cell} -body {
    set text [variant masked]
    list [regexp -line {^xcal .* vdd_cal vss cal_core_masked mc_mm_switch=\{mm_cal\}$} $text] \
        [regexp -line {^\.subckt cal_core_masked( pin\d+){12} mc_mm_switch=0$} $text] \
        [regexp -line {^\.subckt heron_readout_masked vdd vss iref vref sens_a sens_b out preset cal mm_legs=0 mm_array=0 mm_core=0 mm_sub=0 mm_sub_fb=0 mm_cal=0 mm_ref=0 mm_leg=0 mm_ota=0$} $text] \
        [regexp -line {^xshared .* shared_core_masked mm_ref=\{mm_ref\} mm_leg=\{mm_leg\} mm_ota=\{mm_ota\}$} $text]
} -result {1 1 1 1}

test variant-masked-device {a kit device placed in a level keeps its parameters in a wrapper of its own} -body {
    set text [variant masked]
    list [regexp -line {^xleg ib_ota enable ib_ota_on vss sky130_fd_pr__nfet_01v8_leg_masked mc_mm_switch=\{mm_leg\}$} $text] \
        [regexp -line {^xblock pin1 pin2 pin3 pin4 sky130_fd_pr__nfet_01v8 L=0.5 W=1 } $text]
} -result {1 1}

test variant-mode {an unknown mode fails} -body {
    cd $root
    exec tclsh scripts/variant_netlist.tcl shuffle [scratch x.spice]
} -returnCodes error -match glob -result {*usage*}

test variant-no-level {a level that cannot be read fails} -body {
    variant split {heron_zone ""}
} -returnCodes error -match glob -result {*cannot read netlist/heron_zone.spice*}

test variant-device-on-vdd {a device on vdd outside any block fails} -body {
    variant masked {shared_core budget_shared_core_device.spice}
} -returnCodes error -match glob -result {*shared_core holds a device on vdd outside any block: rleak vdd vss 1meg*}

test variant-name-clash {two blocks of one name in different levels fail} -body {
    variant split {shared_core budget_shared_core_clash.spice}
} -returnCodes error -match glob -result {*two blocks share a name*}

# ARITHMETIC
test budget-phasor-sum {the paths add as phasors to the whole supply} -body {
    set parts [dict create a {1 2} b {-3 0.5} c {0.5 -1}]
    set total {-1.5 1.5}
    list [budget::phasor_sum $parts $total] \
        [lmap name {a b c} {format %.4f [budget::projection [dict get $parts $name] $total]}]
} -result {{-1.5 1.5} {0.3333 1.1667 -0.5000}}

test budget-phasor-miss {parts that do not meet the total fail} -body {
    budget::phasor_sum [dict create a {1 2} b {-3 0.5} c {0.5 -1}] {1.5 1.5}
} -returnCodes error -match glob -result {*parts sum to -1.5+1.5j, the total is 1.5+1.5j*}

test budget-polar {magnitude and phase of a phasor in the second quadrant} -body {
    list [format %.3f [budget::magnitude {-3 4}]] [format %.2f [budget::degrees {-3 4}]]
} -result {5.000 126.87}

test budget-shares {shares of unequal blocks follow the covariance and add up to one} -body {
    set shares [budget::shares [dict create a {1 2 3 4} b {0 1 -2 2}] {1 3 1 6}]
    list [format %.4f [dict get $shares a]] [format %.4f [dict get $shares b]] \
        [format %.4f [budget::sigma {1 2 3 4}]]
} -result {0.3881 0.6119 1.2910}

test budget-shares-flat {a total that does not vary fails} -body {
    budget::shares [dict create a {1 2}] {3 3}
} -returnCodes error -match glob -result {*does not vary*}

test budget-worst {the lowest value wins, in either order of the seeds} -body {
    list [budget::worst [dict create 3 {x 70.5} 7 {x 65.2}] x] \
        [budget::worst [dict create 3 {x 65.2} 7 {x 70.5}] x]
} -result {{65.2 7} {65.2 3}}

# RUN FILES
# The case is the all-blocks pass of psrr_budget at tt without mismatch.
test budget-ripple {a run log gives each path's phasor, and they meet the whole supply} -body {
    set ripple [budget::ripple [file join $cases budget_psrr.log] 1k]
    set total [dict get $ripple all]
    dict unset ripple all
    list [dict get $ripple cal] [lmap value [budget::phasor_sum $ripple $total] {format %.4f $value}]
} -result {{0.354828 0.932629} {0.5199 1.0925}}

test budget-ripple-garbled {a value that is not a number fails} -body {
    budget::ripple [file join $cases budget_psrr_garbled.log] 1k
} -returnCodes error -match glob -result {*ripple_sub_1k_re is '0.19x769', not a number*}

test budget-ripple-missing {a path left out of the log fails} -body {
    budget::ripple [file join $cases budget_psrr_short.log] 1k
} -returnCodes error -match glob -result {*has no ripple_iref_1k_re*}

test budget-no-samples {a bench folder without mismatch samples fails} -body {
    budget::samples [scratch none] tt {offset_all_uv}
} -returnCodes error -match glob -result {*fewer than two mismatch samples at tt*}

test budget-no-runs {the script fails on a runs folder without the budget runs} -body {
    exec tclsh [file join $root scripts budget.tcl] [scratch empty] [scratch budget.md]
} -returnCodes error -match glob -result {*noise_budget*}

# REJECTION AGAINST THE PSRR BENCH
# A runs folder with the psrr bench and the budget at the three corners,
# without mismatch and at seeds 1 and 2, each given as {nominal seed1 seed2}.
proc match_runs {bench budget {budget_seeds {1 2}}} {
    set runsdir [scratch runs]
    foreach {folder figure values seeds} [list psrr/spec/psrr psrr_db $bench {1 2} \
            psrr_budget/spec/psrr_budget psrr_all_db $budget $budget_seeds] {
        foreach corner {tt slow_cold fast_hot} {
            lassign [dict get $values $corner] nominal
            spill [file join $runsdir $folder $corner run.log] "$figure = $nominal"
            foreach seed $seeds value [lrange [dict get $values $corner] 1 end] {
                set run [file join $runsdir $folder ${corner}_sample_$seed]
                spill [file join $run run.sp] "* run\n.option seed=$seed \n.end"
                spill [file join $run run.log] "$figure = $value"
            }
        }
    }
    return $runsdir
}

set bench_figures {tt {117.8 80.0 90.0} slow_cold {117.8 70.2 85.0} fast_hot {116.9 81.0 95.0}}

test match-agree {figures within 1 dB give no miss, and each corner keeps both figures} -body {
    set budget {tt {117.9 80.3 89.4} slow_cold {117.0 70.2 85.0} fast_hot {116.9 81.0 95.9}}
    lassign [budget::psrr_match [match_runs $bench_figures $budget]] lines figures misses
    list $figures $misses [lindex $lines 2]
} -result {{{tt 117.8 117.9} {slow_cold 117.8 117.0} {fast_hot 116.9 116.9}} {} {| tt | 117.80 | 117.90 | +0.10 | -0.60 (2) |}}

test match-largest-order {the largest difference over the seeds wins in either order} -body {
    set first {tt {117.8 80.6 89.3} slow_cold {117.8 70.2 85.0} fast_hot {116.9 81.0 95.0}}
    set second {tt {117.8 79.3 90.6} slow_cold {117.8 70.2 85.0} fast_hot {116.9 81.0 95.0}}
    list [lindex [lindex [budget::psrr_match [match_runs $bench_figures $first]] 0] 2] \
        [lindex [lindex [budget::psrr_match [match_runs $bench_figures $second]] 0] 2]
} -result {{| tt | 117.80 | 117.80 | +0.00 | -0.70 (2) |} {| tt | 117.80 | 117.80 | +0.00 | -0.70 (1) |}}

test match-corner-miss {a corner 12.8 dB off is a miss naming both figures} -body {
    set budget {tt {117.8 80.0 90.0} slow_cold {105.0 70.2 85.0} fast_hot {116.9 81.0 95.0}}
    lindex [budget::psrr_match [match_runs $bench_figures $budget]] 2
} -result {{slow_cold: budget 105.00 dB, psrr bench 117.80 dB}}

test match-seed-miss {a seed 1.1 dB high or low is a miss} -body {
    set budget {tt {117.8 81.1 90.0} slow_cold {117.8 70.2 85.0} fast_hot {116.9 81.0 93.9}}
    lindex [budget::psrr_match [match_runs $bench_figures $budget]] 2
} -result {{tt seed 1: budget 81.10 dB, psrr bench 80.00 dB} {fast_hot seed 2: budget 93.90 dB, psrr bench 95.00 dB}}

test match-seeds-differ {runs of different seeds fail} -body {
    budget::psrr_match [match_runs $bench_figures $bench_figures {1 3}]
} -returnCodes error -match glob -result {*ran different seeds at tt*}

test match-no-bench {a runs folder without the psrr bench fails} -body {
    set runsdir [match_runs $bench_figures $bench_figures]
    file delete -force [file join $runsdir psrr]
    budget::psrr_match $runsdir
} -returnCodes error -match glob -result {*psrr/spec/psrr/tt/run.log*}

test match-garbled {a figure that is not a number fails} -body {
    set runsdir [match_runs $bench_figures $bench_figures]
    spill [file join $runsdir psrr_budget spec psrr_budget slow_cold run.log] "psrr_all_db = 1l7.8"
    budget::psrr_match $runsdir
} -returnCodes error -match glob -result {*psrr_all_db is '1l7.8', not a number*}

test match-record {the script prints both figures, writes what it could and fails for the rest} -body {
    set budget {tt {117.9 80.3 89.4} slow_cold {105.0 70.2 85.0} fast_hot {116.9 81.0 95.9}}
    set runsdir [match_runs $bench_figures $budget]
    set status [catch {exec tclsh [file join $root scripts budget.tcl] $runsdir [file join $runsdir budget.md]} message]
    set page [slurp [file join $runsdir budget.md]]
    list $status [regexp -line {^rejection at 1 kHz, slow_cold: psrr bench 117.80 dB, budget 105.00 dB$} $message] \
        [regexp -line {^slow_cold: budget 105.00 dB, psrr bench 117.80 dB$} $message] \
        [regexp -line {^\| fast_hot \| 116.90 \| 116.90 \| \+0.00 \| \+0.90 \(2\) \|$} $page] \
        [regexp {## Noise by block\n\nNot made: [^\n]*noise_budget} $page]
} -result {1 1 1 1 1}

file delete -force $scratch_dir
cleanupTests
