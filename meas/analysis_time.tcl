# Analysis CPU time of every bench run that signoff kept
package require Tcl 8.6
source [file join [file dirname [info script]] runlog.tcl]

namespace eval benchcpu {}

# run.log files below FOLDER, sorted. Links are not followed, because a
# model deck's run folder links back to the project.
proc benchcpu::logs {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file type $entry] eq "link"} {
            continue
        }
        if {[file isdirectory $entry]} {
            lappend found {*}[logs $entry]
        } elseif {[file tail $entry] eq "run.log"} {
            lappend found $entry
        }
    }
    return [lsort $found]
}

# Dict of bench and {runs seconds untimed worst worst_run} for one
# configuration's spec folder. A run without an analysis time (a command
# bench's own log, or a deck without rusage) is counted as untimed.
proc benchcpu::collect {spec} {
    if {![file isdirectory $spec]} {
        error "benchcpu: no folder $spec"
    }
    set benches [dict create]
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set name [file tail $bench]
        set runs 0
        set seconds 0.0
        set untimed 0
        set worst -1.0
        set worst_run ""
        foreach log [logs $bench] {
            incr runs
            if {[catch {runlog::cpu_seconds $log} cpu]} {
                if {![string match "*has no analysis time" $cpu]} {
                    error $cpu
                }
                incr untimed
                continue
            }
            set seconds [expr {$seconds + $cpu}]
            if {$cpu > $worst} {
                set worst $cpu
                set worst_run [file dirname [string range $log [string length $bench]+1 end]]
            }
        }
        dict set benches $name [list $runs $seconds $untimed $worst $worst_run]
    }
    if {![dict size $benches]} {
        error "benchcpu: no bench runs in $spec"
    }
    return $benches
}

# Lines of the table, heaviest bench first
proc benchcpu::table {benches} {
    set rows {}
    dict for {name entry} $benches {
        lappend rows [list $name {*}$entry]
    }
    set lines {}
    foreach row [lsort -real -decreasing -index 2 $rows] {
        lassign $row name runs seconds untimed worst worst_run
        set line [format "  %-16s %4d runs %9.1f s" $name $runs $seconds]
        if {$worst >= 0} {
            append line [format "   longest %7.1f s (%s)" $worst $worst_run]
        }
        if {$untimed} {
            append line "   $untimed without an analysis time"
        }
        lappend lines $line
    }
    return $lines
}
