# Waveform measurements on ngspice wrdata files
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval wave {
    namespace export read crossings edge settle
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

# EDGE
# Time of the first crossing of level in the given direction, interpolated
# between samples; an error if there is none.
proc wave::edge {samples level direction} {
    if {$direction ni {rise fall}} {
        error "wave: direction must be rise or fall"
    }
    set previous {}
    foreach {time value} $samples {
        if {$previous ne ""} {
            lassign $previous t0 v0
            set up [expr {$v0 < $level && $value >= $level}]
            set down [expr {$v0 > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    error "wave: no $direction through $level"
}

# SETTLE
# Time from which the value stays within +/-band to the end: the sample after
# the last one outside the band, or the first sample if none is outside.
proc wave::settle {samples band} {
    if {$band <= 0} {
        error "wave: band must be positive"
    }
    set settled [lindex $samples 0]
    set outside 0
    foreach {time value} $samples {
        if {$outside} {
            set settled $time
            set outside 0
        }
        if {abs($value) > $band} {
            set outside 1
        }
    }
    if {$outside} {
        error "wave: still outside the band at the last sample"
    }
    return $settled
}
