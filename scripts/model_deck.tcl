# Runs a model-only deck of benches/model in its own folder with plain ngspice
# usage: tclsh scripts/model_deck.tcl DECK RUNDIR ?--corner NAME | --header FILE?
#            ?--params FILE? ?--set NAME=VALUE ...?
# The corner's header (kit models, standard cells, temperature, vdd) goes in
# after the deck's title, and model_params.spice is written to the run folder,
# from --params or else with the model's own defaults. Exits non-zero when
# ngspice fails or the deck quits with an error.
package require Tcl 8.6

namespace eval model_deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # process, temperature and supply of the corners of signoff/heron.limits.toml;
    # the decks hold no kit resistors or capacitors, so res and cap are left out
    variable corners {
        tt        {process tt temp 27 vdd 1.8}
        slow_cold {process ss temp -20 vdd 1.62}
        fast_hot  {process ff temp 70 vdd 1.98}
    }
}

# HEADER
# Kit models of the corner, temperature and supply, with the standard cells
# that buffer the sequencer outputs.
proc model_deck::corner_header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "model_deck: unknown corner '$corner'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "model_deck: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A]
    set lines [list "* $corner" \
        ".lib [file join $kit libs.tech combined sky130.lib.spice] [dict get $corners $corner process]" \
        ".option seed=1" \
        ".temp [dict get $corners $corner temp]" \
        ".param vdd=[dict get $corners $corner vdd]"]
    return [join $lines \n]
}

proc model_deck::cell_library {} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $path]} {
        error "model_deck: cannot read $path"
    }
    return ".include $path"
}

# FLATTEN
# Project includes are inlined and $ROOT becomes "project", a link in the run
# folder to the project, since d_cosim and pre_osdi read file names as they
# stand. ngspice lowercases the netlist, d_cosim's file name with it, so a
# project path with capitals anywhere in it would lose heron_seq.vvp.
# Files of the run folder stay as includes.
proc model_deck::root_link {rundir} {
    variable root
    set link [file join $rundir project]
    if {![catch {file readlink $link} target] && $target eq [file normalize $root]} {
        return project
    }
    file delete -force $link
    file link -symbolic $link [file normalize $root]
    return project
}

proc model_deck::flatten {path rundir {depth 0}} {
    variable root
    if {$depth > 8} {
        error "model_deck: includes nested too deep at $path"
    }
    if {![file readable $path]} {
        error "model_deck: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            if {[file exists [file join $rundir $name]]} {
                lappend out $line
                continue
            }
            set target [file join $root $name]
            if {![file readable $target]} {
                error "model_deck: $path includes $name, which is neither in the run folder nor in the project"
            }
            lappend out "* from $name" [flatten $target $rundir [expr {$depth + 1}]]
            continue
        }
        lappend out [string map [list {$ROOT} [root_link $rundir]] $line]
    }
    return [join $out \n]
}

# PARAMETERS
# A --set replaces the value of the deck's own .param line of that name.
proc model_deck::set_params {text settings} {
    foreach setting $settings {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $setting -> name value]} {
            error "model_deck: --set wants NAME=VALUE, got '$setting'"
        }
        set pattern "(?n)^(\\.param\\s+$name\\s*=\\s*)\\S+"
        if {![regsub -nocase $pattern $text "\\1$value" text]} {
            error "model_deck: the deck has no .param $name"
        }
    }
    return $text
}

# SIMULATE
# ngspice with Icarus in d_cosim can deadlock: both threads of the shim wait
# on each other and the run uses no more CPU. A run whose ngspice gains no CPU
# time for stall_seconds is ended and started once more; a second stall is an
# error. Returns the exit status of ngspice.
set model_deck::stall_seconds 120

proc model_deck::cpu_ticks {shell} {
    set ticks 0
    if {[catch {open /proc/$shell/task/$shell/children r} channel]} {
        return $ticks
    }
    set children [read $channel]
    close $channel
    foreach child $children {
        if {![catch {open /proc/$child/stat r} channel]} {
            set fields [split [lindex [split [read $channel] )] end]]
            close $channel
            set ticks [expr {$ticks + [lindex $fields 12] + [lindex $fields 13]}]
        }
    }
    return $ticks
}

proc model_deck::simulate {rundir} {
    variable stall_seconds
    set done [file join $rundir run.status]
    for {set attempt 1} {$attempt <= 2} {incr attempt} {
        file delete $done
        set shell [exec sh -c "cd '$rundir' && ngspice -b run.sp >run.log 2>run.err; echo \$? >run.status" &]
        set last -1
        set still 0
        while {![file exists $done] && $still < $stall_seconds} {
            after 1000
            set ticks [cpu_ticks $shell]
            if {$ticks == $last} {
                incr still
            } else {
                set still 0
                set last $ticks
            }
        }
        if {[file exists $done]} {
            after 100
            set channel [open $done r]
            set status [string trim [read $channel]]
            close $channel
            return [expr {$status eq "0" ? 0 : 1}]
        }
        set channel [open /proc/$shell/task/$shell/children r]
        set children [read $channel]
        close $channel
        foreach child $children {
            catch {exec kill $child}
        }
        puts stderr "model_deck: ngspice in $rundir used no CPU for $stall_seconds s (a d_cosim deadlock), attempt $attempt ended"
        while {![file exists $done]} {
            after 100
        }
    }
    error "model_deck: ngspice stalled twice in $rundir"
}

# RUN
proc model_deck::run {deck rundir options} {
    file mkdir $rundir
    set rundir [file normalize $rundir]

    if {[dict exists $options header]} {
        set channel [open [dict get $options header] r]
        set header [read $channel]
        close $channel
    } else {
        set header [corner_header [dict get $options corner]]
    }
    set channel [open [file join $rundir header.spice] w]
    puts $channel $header
    puts $channel [cell_library]
    close $channel

    # the settings of signoff's own runs, one thread among them
    set channel [open [file join $rundir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel

    set params [file join $rundir model_params.spice]
    if {[dict exists $options params]} {
        set source [file normalize [dict get $options params]]
        if {![file readable $source]} {
            error "model_deck: cannot read $source"
        }
        if {$source ne $params} {
            file copy -force $source $params
        }
    } else {
        set channel [open $params w]
        puts $channel ".model heron_model heron_readout"
        close $channel
    }

    set text [set_params [flatten $deck $rundir] [dict get $options settings]]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set channel [open [file join $rundir run.sp] w]
    puts $channel $title
    puts $channel ".include header.spice"
    puts $channel $body
    close $channel

    # ngspice's notes go to stderr and can land inside a printed figure's line,
    # so the figures are read from stdout alone and both are searched for errors
    set log [file join $rundir run.log]
    set status [simulate $rundir]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set channel [open [file join $rundir run.err] r]
    append output \n [read $channel]
    close $channel
    if {$status} {
        return -code error -errorinfo $output "model_deck: ngspice failed in $rundir\n$output"
    }
    # ngspice carries on after a failed measure or a time reversal in the
    # Icarus shim, so its log is searched as well
    foreach pattern {{Error.*$} {^.*failed!$}} {
        if {[regexp -line -- $pattern $output line]} {
            return -code error "model_deck: ngspice reported '$line' in $rundir\n$output"
        }
    }
    return $output
}

proc model_deck::main {argv} {
    if {[llength $argv] < 2} {
        puts stderr "usage: model_deck.tcl DECK RUNDIR ?--corner NAME | --header FILE? ?--params FILE? ?--set NAME=VALUE ...?"
        exit 2
    }
    set options [dict create corner tt settings {}]
    set rest [lrange $argv 2 end]
    while {[llength $rest]} {
        set rest [lassign $rest option value]
        switch -- $option {
            --corner {dict set options corner $value}
            --header {dict set options header $value}
            --params {dict set options params $value}
            --set {dict lappend options settings $value}
            default {
                puts stderr "model_deck: unknown option '$option'"
                exit 2
            }
        }
    }
    if {[catch {run [lindex $argv 0] [lindex $argv 1] $options} output]} {
        puts stderr $output
        exit 1
    }
    puts -nonewline $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model_deck::main $argv
}
