# Figures read from an ngspice log
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval runlog {}

# CPU TIME
# The last "Total analysis time (seconds) = N" of the log, in seconds.
proc runlog::cpu_seconds {path} {
    set text [text::slurp $path runlog]

    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value] || $value < 0} {
                error "runlog: $path: unreadable analysis time '$value'"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        error "runlog: $path has no analysis time"
    }
    return $found
}

# OPERATING-POINT FALLBACK
# Number of operating points that ngspice found only by its transient
# fallback, which can settle on a point other than the circuit's.
proc runlog::transient_ops {path} {
    set text [text::slurp $path runlog]
    return [regexp -all -line {^Note: Transient op started} $text]
}

# SOLVER EFFORT
# Circuit equations, transient time points, accepted and rejected ones and
# Newton iterations from the last rusage report of the log, as a dict.
proc runlog::usage {path} {
    set text [text::slurp $path runlog]
    set names {
        "Circuit Equations" equations
        "Transient timepoints" points
        "Accepted timepoints" accepted
        "Rejected timepoints" rejected
        "Transient iterations" iterations
    }
    set found [dict create]
    foreach line [split $text \n] {
        foreach {label key} $names {
            if {[regexp "^\\s*$label\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
                if {![string is entier -strict $value] || $value < 0} {
                    error "runlog: $path: unreadable count '$value' for $label"
                }
                dict set found $key $value
            }
        }
    }
    foreach {label key} $names {
        if {![dict exists $found $key]} {
            error "runlog: $path has no line '$label'"
        }
    }
    return $found
}
