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
