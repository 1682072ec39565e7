# Figures read from the reports of the OpenROAD flow
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval flow {}

# The line numbers and values of every match of pattern, one value a match.
proc flow::matches {text pattern} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp $pattern $line -> value]} {
            lappend found $number $value
        }
    }
    return $found
}

# ROUTING
# The detailed router's last violation count, which must agree with the
# number of entries in its final report.
proc flow::route_violations {log report} {
    set found [matches [text::slurp $log flow] {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.}]
    if {![llength $found]} {
        error "flow: $log has no detailed routing result"
    }
    set count [lindex $found end]

    set listed [regexp -all -line {^violation type:} [text::slurp $report flow]]
    if {$listed != $count} {
        error "flow: $report lists $listed violations where the router reports $count"
    }
    return $count
}

# ANTENNAS
# Violating nets of the last antenna check, which must follow the last
# routing pass so that no repair is left unchecked.
proc flow::antenna_violations {log} {
    set text [text::slurp $log flow]
    set nets [matches $text {\[INFO ANT-0002\] Found (\d+) net violations\.}]
    if {![llength $nets]} {
        error "flow: $log has no antenna check"
    }
    set routes [matches $text {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.}]
    if {[llength $routes] && [lindex $routes end-1] > [lindex $nets end-1]} {
        error "flow: $log has no antenna check after its last routing pass"
    }
    return [lindex $nets end]
}

# LAYOUT DRC
# Items in a KLayout report database; a file cut short fails.
proc flow::drc_items {lyrdb} {
    set text [text::slurp $lyrdb flow]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "flow: $lyrdb is not a complete KLayout report database"
    }
    if {![regexp {<category>} $text] || ![regexp {<items>|<items/>} $text]} {
        error "flow: $lyrdb has no rule categories or no item list"
    }
    return [regexp -all {<item>} $text]
}

# SLACK
# Setup and hold slack of one corner, in ns, from the lines that
# flow/slack.tcl prints. A warning of check_setup (an unconstrained
# endpoint, a port without delay, an unclocked register) fails, and so does
# the infinite slack of a design with no constrained path.
proc flow::slacks {log} {
    set text [text::slurp $log flow]
    set warnings [matches $text {^Warning: (There (?:is|are) \d+ .*)$}]
    if {[llength $warnings]} {
        set messages [lmap message [dict values $warnings] {string trimright $message .}]
        error "flow: $log: [join $messages {, }]"
    }

    set result {}
    foreach check {setup hold} {
        set found [matches $text "^heron ${check}_slack_ns (\\S+)\$"]
        if {[llength $found] != 2} {
            error "flow: $log has [expr {[llength $found] / 2}] ${check} slack lines, not one"
        }
        set value [lindex $found 1]
        if {![regexp {^-?[0-9]+\.[0-9]+$} $value]} {
            error "flow: $log: unreadable $check slack '$value'"
        }
        if {abs($value) >= 1e6} {
            error "flow: $log: $check slack $value ns, so no path is constrained"
        }
        dict set result $check $value
    }
    return $result
}

proc flow::worst_slack {slacks} {
    return [tcl::mathfunc::min {*}[dict values $slacks]]
}
