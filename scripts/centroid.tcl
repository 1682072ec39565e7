source [file join [file dirname [file normalize [info script]]] .. meas centroid_groups.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/centroid.tcl ?-root DIR? ?-work DIR? ?CORE ...?"
    exit 2
}

# ARGUMENTS
# The cores default to the drawn ones, the work folder to ROOT/build/centroid.
set root [pwd]
set work ""
set cores {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -root - -work {
            if {$index + 1 >= [llength $argv]} {
                usage
            }
            set [string range $word 1 end] [file normalize [lindex $argv [incr index]]]
        }
        default {
            if {[string index $word 0] eq "-"} {
                usage
            }
            lappend cores $word
        }
    }
}
if {$work eq ""} {
    set work [file join $root build centroid]
}
if {![llength $cores]} {
    set cores $centroid::drawn
}

# Groups that signoff/pending lists are printed as misses and gate nothing,
# but a listed group that is met must leave the list.
set listed [centroid::listed [text::slurp [file join $root signoff pending] centroid]]

# CHECK EACH CORE
set failures {}
set measured 0
foreach core $cores {
    if {![dict exists $centroid::cores $core]} {
        puts "$core: FAILED, no such core in meas/centroid.tcl"
        lappend failures $core
        continue
    }
    set entry [dict get $centroid::cores $core]
    set gds [file join $root [dict get $entry layout]]
    if {![file exists $gds]} {
        puts "$core: FAILED, no layout [dict get $entry layout]"
        lappend failures $core
        continue
    }
    if {[catch {
        set ext [magic_ext::extract $core $gds [file join $work $core] {extract no all}]
        centroid::check_file $core [dict get $entry groups] $ext
    } results]} {
        puts "$core: FAILED, $results"
        lappend failures $core
        continue
    }
    foreach result $results {
        puts [lindex $result 2]
        incr measured
        set key [list $core [lindex $result 0]]
        set met [expr {[lindex $result 1] eq "met"}]
        if {$key in $listed} {
            if {$met} {
                puts "$core [lindex $result 0]: met but listed in signoff/pending, remove the row"
                lappend failures "$core [lindex $result 0]"
            } else {
                puts "$core [lindex $result 0]: missed, listed in signoff/pending"
            }
        } elseif {!$met} {
            lappend failures "$core [lindex $result 0]"
        }
    }
}

if {[llength $failures]} {
    puts "centroid: FAIL ([join $failures {, }])"
    exit 1
}
puts "centroid: PASS, $measured groups in [join $cores {, }]"
