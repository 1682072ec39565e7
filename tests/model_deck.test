package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts model_deck.tcl]
set root [file dirname $here]

# a run folder under build/, which holds the model card as a real one does
proc scratch {} {
    set folder [file join $::root build tests model_deck]
    file mkdir $folder
    close [open [file join $folder model_params.spice] w]
    return $folder
}

# FLATTEN
test flatten-inline {a project include is written into the deck} -body {
    set text [model_deck::flatten [file join $cases model_deck_top.sp] [scratch]]
    expr {[string first "rpart a 0 1k" $text] > 0}
} -result 1

test flatten-root {$ROOT becomes a link in the run folder to the project} -body {
    set text [model_deck::flatten [file join $cases model_deck_top.sp] [scratch]]
    regexp -line {^pre_osdi (\S+)$} $text -> path
    list $path [string equal [file normalize [file readlink [file join [scratch] project]]] $root]
} -result {project/build/model/heron_readout.osdi 1}

test flatten-root-capitals {a project path with capitals stays out of the deck, behind the link} -body {
    set saved $model_deck::root
    set model_deck::root [file join $root build tests Model_Deck_Root]
    file mkdir $model_deck::root
    try {
        list [model_deck::root_link [scratch]] \
            [string equal [file readlink [file join [scratch] project]] $model_deck::root]
    } finally {
        set model_deck::root $saved
        file delete -force [file join [scratch] project]
    }
} -result {project 1}

test flatten-run-folder {a file of the run folder stays an include} -body {
    set text [model_deck::flatten [file join $cases model_deck_top.sp] [scratch]]
    regexp -line {^\.include model_params\.spice$} $text
} -result 1

test flatten-missing {an include found nowhere fails} -body {
    model_deck::flatten [file join $cases model_deck_missing.sp] [scratch]
} -returnCodes error -match glob -result {*includes tests/cases/no_such_part.spice, which is neither*}

# PARAMETERS
test set-param {--set replaces the value of the deck's .param} -body {
    model_deck::set_params ".param interval=7\n.param t_rst=3m" {interval=1}
} -result ".param interval=1\n.param t_rst=3m"

test set-unknown {a parameter the deck lacks fails} -body {
    model_deck::set_params ".param interval=7" {intervall=1}
} -returnCodes error -result {model_deck: the deck has no .param intervall}

test set-garbled {a setting without a value fails} -body {
    model_deck::set_params ".param interval=7" {interval}
} -returnCodes error -result {model_deck: --set wants NAME=VALUE, got 'interval'}

# HEADER
test header-corner {fast_hot takes the kit's ff section at 70 C and 1.98 V} -body {
    set header [model_deck::corner_header fast_hot]
    list [regexp {sky130.lib.spice ff$} [lindex [split $header \n] 1]] \
        [regexp -line {^\.temp 70$} $header] [regexp -line {^\.param vdd=1.98$} $header]
} -result {1 1 1}

test header-unknown {a corner the project does not have fails} -body {
    model_deck::corner_header nokit_corner
} -returnCodes error -result {model_deck: unknown corner 'nokit_corner'}

# SIMULATE
# A fake ngspice on the path: one that sleeps uses no CPU, as a deadlocked
# d_cosim run does, and one that exits at once gives its status.
proc fake_ngspice {body} {
    set bin [file join $::root build tests model_deck_bin]
    file mkdir $bin
    set channel [open [file join $bin ngspice] w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

proc with_path {bin script} {
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    set saved_stall $model_deck::stall_seconds
    set model_deck::stall_seconds 3
    set code [catch {uplevel 1 $script} result]
    set ::env(PATH) $saved
    set model_deck::stall_seconds $saved_stall
    return -code $code $result
}

test simulate-status {an ngspice that ends gives its exit status} -body {
    set bin [fake_ngspice "exit 0"]
    set good [with_path $bin {model_deck::simulate [scratch]}]
    set bin [fake_ngspice "exit 3"]
    list $good [with_path $bin {model_deck::simulate [scratch]}]
} -result {0 1}

test simulate-stall {an ngspice that uses no CPU is ended, run again, and fails the second time} -body {
    set bin [fake_ngspice "exec sleep 600"]
    with_path $bin {model_deck::simulate [scratch]}
} -returnCodes error -match glob -result {model_deck: ngspice stalled twice in *}

cleanupTests
