package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]

set scratch_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] heron_docs_test_[pid]]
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

# DATASHEET TABLE
proc sheet {values} {
    global cases root
    set page [scratch page.md]
    file copy -force [file join $cases sheet_page.md] $page
    exec tclsh [file join $root scripts datasheet_table.tcl] [file join $cases sheet_limits.toml] \
        [file join $cases $values] "run X" $page
    return [slurp $page]
}

test sheet-gain {min and max over the corners, typ at tt, whichever order they come in} -body {
    regexp -inline -line {^\| gain .*$} [sheet sheet_values.csv]
} -result {{| gain | at least 59, at most 61 | dB | 59.2 | 60.1 | 60.1 | slow_cold, tt, fast_hot | extracted core |}}

test sheet-sigma {a sigma row shows its statistic as typ} -body {
    regexp -inline -line {^\| offset .*$} [sheet sheet_values.csv]
} -result {{| offset | stretch | uV |  | 481.3 |  | tt; sigma of 20 seeds | extracted core |}}

test sheet-not-run {a row without values says so} -body {
    regexp -inline -line {^\| slack .*$} [sheet sheet_values.csv]
} -result {{| slack | at least 0 | ns | | | | not run | |}}

test sheet-keeps-page {the text outside the markers stays and the old table goes} -body {
    set page [sheet sheet_values.csv]
    list [string match "# page*" $page] [string match "*tail*" $page] [string match "*old table*" $page]
} -result {1 1 0}

test sheet-garbled {a value that is not a number fails} -body {
    sheet sheet_values_garbled.csv
} -returnCodes error -match glob -result {*has no number*}

test sheet-no-markers {a page without markers fails} -body {
    set page [scratch bare.md]
    set channel [open $page w]
    puts $channel "# bare"
    close $channel
    exec tclsh [file join $root scripts datasheet_table.tcl] [file join $cases sheet_limits.toml] \
        [file join $cases sheet_values.csv] "run X" $page
} -returnCodes error -match glob -result {*no characteristics markers*}

# NETLIST VARIANTS
# Each variant is written in a scratch root holding the project's top netlist
# and a cal_core netlist from the cases.
proc variant {mode {core budget_cal_core.spice}} {
    global root cases
    set folder [scratch root_$mode]
    file mkdir [file join $folder netlist] [file join $folder build cells]
    file copy [file join $root netlist heron_readout.spice] [file join $folder netlist]
    if {$core ne ""} {
        file copy [file join $cases $core] [file join $folder build cells cal_core.spice]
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

test variant-split {each block with a vdd pin takes it through a source of its own} -body {
    set text [variant split]
    list [regexp -line {^xcore sens_a sens_b out_a out_b ib_lna_a ib_lna_b vdd_core vss lna_core$} $text] \
        [regexp -line {^vsupply_core vdd_core vdd dc 0 ac 0$} $text] \
        [regexp {vsupply_sub_fb} $text]
} -result {1 1 0}

test variant-split-leaves {cal_core is opened into its three leaves, each on its own supply} -body {
    set text [variant split]
    list [regexp -line {^xota out vref cal_ota_out ib_ota vdd_ota vss cal_ota$} $text] \
        [regexp -line {^xhold cal_ota_out v_mid preset cal hold_p hold_n ib_hold vdd_hold vss cal_hold$} $text] \
        [regexp -line {^xtrim hold_p hold_n sens_a sens_b ib_trim vdd_trim vss trim_gm$} $text] \
        [regexp -all -line {^vsupply_(ota|hold|trim) vdd_\1 vdd dc 0 ac 0$} $text] \
        [regexp -line {^x\S+ .* cal_core$|vsupply_cal} $text]
} -result {1 1 1 3 0}

test variant-masked {each leaf sits in a wrapper switched by a parameter of the top cell} -body {
    set text [variant masked]
    list [regexp -line {^xtrim hold_p hold_n sens_a sens_b ib_trim vdd_trim vss trim_gm_masked mc_mm_switch=\{mm_trim\}$} $text] \
        [regexp -line {^\.subckt cal_hold_masked pin1 pin2 pin3 pin4 pin5 pin6 pin7 pin8 pin9 mc_mm_switch=0$} $text] \
        [regexp -line {^\.subckt heron_readout_masked .* mm_core=0 .*mm_ota=0 mm_hold=0 mm_trim=0$} $text] \
        [regexp -line {^vsupply_ota vdd_ota vdd dc 0 ac 0$} $text] \
        [regexp {mm_cal} $text]
} -result {1 1 1 1 0}

test variant-mode {an unknown mode fails} -body {
    cd $root
    exec tclsh scripts/variant_netlist.tcl shuffle [scratch x.spice]
} -returnCodes error -match glob -result {*usage*}

test variant-no-core {a missing cal_core netlist fails} -body {
    variant split ""
} -returnCodes error -match glob -result {*cannot read build/cells/cal_core.spice*}

test variant-core-device {a core with a device of its own cannot be opened} -body {
    variant masked budget_cal_core_device.spice
} -returnCodes error -match glob -result {*holds more than instances: R1 hold_p hold_n 1e12*}

# ERROR BUDGET ARITHMETIC
source [file join $root scripts budget.tcl]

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

test budget-ripple {a run log gives each path's phasor, and they meet the whole supply} -body {
    set ripple [budget::ripple [file join $cases budget_psrr.log] 1k]
    set total [dict get $ripple all]
    dict unset ripple all
    list [dict get $ripple trim] [lmap value [budget::phasor_sum $ripple $total] {format %.5f $value}]
} -result {{-0.041901 -0.241782} {0.11706 -0.06182}}

test budget-ripple-garbled {a value that is not a number fails} -body {
    budget::ripple [file join $cases budget_psrr_garbled.log] 1k
} -returnCodes error -match glob -result {*ripple_sub_1k_re is '0.19x784', not a number*}

test budget-ripple-missing {a path left out of the log fails} -body {
    budget::ripple [file join $cases budget_psrr_short.log] 1k
} -returnCodes error -match glob -result {*has no ripple_iref_1k_re*}

test budget-no-samples {a bench folder without mismatch samples fails} -body {
    budget::samples [scratch none] tt {offset_all_uv}
} -returnCodes error -match glob -result {*fewer than two mismatch samples at tt*}

test budget-no-runs {the script fails on a runs folder without the budget runs} -body {
    exec tclsh [file join $root scripts budget.tcl] [scratch empty] [scratch budget.md]
} -returnCodes error -match glob -result {*noise_budget*}

file delete -force $scratch_dir
cleanupTests
