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
} -result {{| gain | at least 59, at most 61 | dB | 59.2 | 60.1 | 60.1 | slow_cold, tt, fast_hot | both extracted |}}

test sheet-sigma {a sigma row shows its statistic as typ} -body {
    regexp -inline -line {^\| offset .*$} [sheet sheet_values.csv]
} -result {{| offset | stretch | uV |  | 481.3 |  | tt; sigma of 20 seeds | both extracted |}}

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

cleanupTests
