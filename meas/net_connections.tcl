# Connections of every net of a hand-written subcircuit
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval nets {
    # nodes of each two-terminal element, and of a MOS
    variable node_count {c 2 r 2 l 2 v 2 i 2 d 2 m 4}
}

# Lines of a netlist with continuations joined and comments dropped
proc nets::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "nets: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Nodes of one element line; a subcircuit call ends at its last word without
# an equals sign, which names the subcircuit.
proc nets::nodes {line} {
    variable node_count
    set words [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind eq "x"} {
        set last [expr {[llength $words] - 1}]
        while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
            incr last -1
        }
        if {$last < 2} {
            error "nets: no nodes in '$line'"
        }
        return [lrange $words 1 [expr {$last - 1}]]
    }
    if {![dict exists $node_count $kind]} {
        error "nets: unknown element in '$line'"
    }
    set count [dict get $node_count $kind]
    if {[llength $words] < $count + 2} {
        error "nets: short element line '$line'"
    }
    return [lrange $words 1 $count]
}

# Dict of net and connection count inside subcircuit CELL, where each port
# counts once for the level above.
proc nets::count {text cell} {
    set counts [dict create]
    set inside 0
    set found 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            foreach port [lrange $words 2 end] {
                dict incr counts $port
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            return $counts
        }
        if {[string index $first 0] eq "."} {
            error "nets: control line inside $cell: '$line'"
        }
        foreach node [nodes $line] {
            dict incr counts $node
        }
    }
    if {!$found} {
        error "nets: no subcircuit $cell"
    }
    error "nets: subcircuit $cell has no .ends"
}

# Nets with a single connection, sorted, less the PROBES that a cell brings
# out for its benches alone; a listed probe that has more connections is an
# error, since the list would then hide nothing but a stale name.
proc nets::single {counts {probes {}}} {
    foreach probe $probes {
        if {![dict exists $counts $probe] || [dict get $counts $probe] != 1} {
            error "nets: listed probe $probe is not a net with one connection"
        }
    }
    set found {}
    dict for {net count} $counts {
        if {$count == 1 && $net ni $probes} {
            lappend found $net
        }
    }
    return [lsort $found]
}
