# Waveform measurements on ngspice wrdata files
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval wave {
    namespace export read crossings
}

# READ
# Returns a flat list of time value pairs. The file must hold at least two
# rows of two numbers with rising time; anything else is an error.
proc wave::read {path} {
    set text [text::slurp $path wave]

    set samples {}
    set previous {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "wave: $path line $row: expected time and value, got '$line'"
        }
        lassign $line time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "wave: $path line $row: not a number in '$line'"
        }
        if {$previous ne "" && $time <= $previous} {
            error "wave: $path line $row: time does not rise"
        }
        set previous $time
        lappend samples $time $value
    }
    if {[llength $samples] < 4} {
        error "wave: $path holds fewer than two samples"
    }
    return $samples
}

# CROSSINGS
# Counts how often the value passes from beyond +threshold to beyond
# -threshold or back. Settling from one side counts nothing; one overshoot
# through the band counts one.
proc wave::crossings {samples threshold} {
    if {$threshold <= 0} {
        error "wave: threshold must be positive"
    }
    set side 0
    set count 0
    foreach {time value} $samples {
        if {$value > $threshold} {
            set now 1
        } elseif {$value < -$threshold} {
            set now -1
        } else {
            continue
        }
        if {$side != 0 && $now != $side} {
            incr count
        }
        set side $now
    }
    return $count
}
