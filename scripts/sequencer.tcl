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
    set reset_log [icarus $work heron_seq_reset_tb]
    echo heron_seq_reset_tb $reset_log
    set unknown [count $reset_log unknown_outputs]

    set bench_log [icarus $work heron_seq_tb]
    echo heron_seq_tb $bench_log
    set failed [dict create icarus [count $bench_log failures]]

    # MODEL RECORD IN D_COSIM
    # heron_seq drives the Verilog-A model at its typical parameters while a
    # hand enters as a recalibration starts. The record's failed checks count
    # with the bench's; a record that does not run is an error.
    set records [file join $work records]
    file mkdir $records
    catch {exec tclsh scripts/model_records.tcl $records --corner tt --work $records hand_at_recal 2>@1} output
    set record_log [file join $records model_record_hand_at_recal.txt]
    echo model_record $record_log
    dict set failed model_record [count $record_log record_failures]

    # TOTALS
    # failures is the sum over every source of failed checks in the dictionary.
    set failures 0
    dict for {source number} $failed {
        puts "failed checks, $source: $number"
        incr failures $number
    }
    puts "unknown_outputs = $unknown"
    puts "failures = $failures"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sequencer::main} message]} {
        puts stderr $message
        exit 1
    }
}
