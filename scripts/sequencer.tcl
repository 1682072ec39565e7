package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. meas text.tcl]

namespace eval sequencer {}

# The one "NAME = N" line of a bench log, N a count. A missing, repeated or
# garbled count is an error, so that a bench that stopped early never reads as 0.
proc sequencer::count {path name} {
    set text [text::slurp $path sequencer]

    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=(.*)$" $line -> value]} {
            set value [string trim $value]
            if {![string is digit -strict $value]} {
                error "sequencer: $path: unreadable $name '$value'"
            }
            lappend found [scan $value %d]
        }
    }
    if {[llength $found] == 0} {
        error "sequencer: $path has no $name"
    }
    if {[llength $found] > 1} {
        error "sequencer: $path has $name [llength $found] times"
    }
    return [lindex $found 0]
}

# UNKNOWNS AFTER RESET
# The reset bench counts unknown outputs and unknown registers apart. Both
# must be there, and the sequencer_reset figure is their sum, because a
# register left out of reset can sit unknown behind known outputs.
proc sequencer::unknowns {path} {
    set outputs [count $path unknown_outputs]
    set state [count $path unknown_state]
    return [list $outputs $state [expr {$outputs + $state}]]
}

# The lines of a bench log other than its counts, for the run log
proc sequencer::echo {bench path} {
    foreach line [split [string trimright [text::slurp $path sequencer] \n] \n] {
        if {![regexp {^\s*\w+\s*=} $line]} {
            puts "$bench: $line"
        }
    }
}

# Compiles one Icarus bench with the RTL and runs it; a compile error or a
# non-zero exit is an error.
proc sequencer::icarus {work bench} {
    set image [file join $work $bench.vvp]
    set log [file join $work $bench.log]
    if {[catch {exec iverilog -g2012 -o $image rtl/heron_seq.sv tb/$bench.sv 2>@1} message]} {
        error "sequencer: $bench does not compile: $message"
    }
    if {[catch {exec vvp -n $image >$log 2>@1} message]} {
        error "sequencer: $bench failed to run: $message"
    }
    return $log
}

proc sequencer::main {} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join build work seq]
    }
    file mkdir $work

    # ICARUS BENCHES
    # The model record in d_cosim runs in the model bench, on the parameters
    # that it measures at its corner.
    set reset_log [icarus $work heron_seq_reset_tb]
    echo heron_seq_reset_tb $reset_log
    lassign [unknowns $reset_log] outputs state unknown

    set bench_log [icarus $work heron_seq_tb]
    echo heron_seq_tb $bench_log
    set failures [count $bench_log failures]

    puts "unknown after reset, outputs: $outputs"
    puts "unknown after reset, registers: $state"
    puts "unknown_outputs = $unknown"
    puts "failures = $failures"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sequencer::main} message]} {
        puts stderr $message
        exit 1
    }
}
