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
proc variant {mode} {
    global root
    set output [scratch $mode.spice]
    set here [pwd]
    cd $root
    exec tclsh scripts/variant_netlist.tcl $mode $output
    cd $here
    return [slurp $output]
}

test variant-split {each block with a vdd pin takes it through a source of its own} -body {
    set text [variant split]
    list [regexp -line {^xcore sens_a sens_b out_a out_b ib_lna_a ib_lna_b vdd_core vss lna_core$} $text] \
        [regexp -line {^vsupply_core vdd_core vdd dc 0 ac 0$} $text] \
        [regexp {vsupply_sub_fb} $text]
} -result {1 1 0}

test variant-masked {each block sits in a wrapper switched by a parameter of the top cell} -body {
    set text [variant masked]
    list [regexp -line {^xcal out vref v_mid preset cal hold_p hold_n sens_a sens_b ib_ota ib_hold ib_trim vdd vss cal_core_masked mc_mm_switch=\{mm_cal\}$} $text] \
        [regexp -line {^\.subckt cal_core_masked pin1 pin2 pin3 pin4 pin5 pin6 pin7 pin8 pin9 pin10 pin11 pin12 pin13 pin14 mc_mm_switch=0$} $text] \
        [regexp -line {^\.subckt heron_readout_masked .* mm_core=0 .*$} $text]
} -result {1 1 1}

test variant-mode {an unknown mode fails} -body {
    cd $root
    exec tclsh scripts/variant_netlist.tcl shuffle [scratch x.spice]
} -returnCodes error -match glob -result {*usage*}

file delete -force $scratch_dir
cleanupTests
