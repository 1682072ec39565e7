source [file join [file dirname [file normalize [info script]]] .. meas hold_symmetry.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/symmetry.tcl ?-root DIR? ?-work DIR?"
    exit 2
}

# ARGUMENTS
set root [pwd]
set work ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word ni {-root -work} || $index + 1 >= [llength $argv]} {
        usage
    }
    set [string range $word 1 end] [file normalize [lindex $argv [incr index]]]
}
if {$work eq ""} {
    set work [file join $root build symmetry]
}
set core cal_core
set layout build/layout/cal_core.gds

# MAGIC RUN
# Flat extraction with coupling capacitance. Magic carries on past a script
# error and exits 0, so the run writes a marker and the .ext must come back.
proc extract {core gds folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        error "cannot read $rc"
    }
    file mkdir $folder
    set ext [file join $folder ${core}_flat.ext]
    set log [file join $folder magic.log]
    file delete -force $ext $log
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [string map [list @FOLDER@ [list $folder] @GDS@ [list $gds] @CORE@ [list $core]] {
        cd @FOLDER@
        gds read @GDS@
        if {"@CORE@" ni [cellname list allcells]} {
            puts "SYMMETRY NO CELL"
            quit -noprompt
        }
        load @CORE@
        flatten @CORE@_flat
        load @CORE@_flat
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        puts "SYMMETRY EXTRACTED"
        quit -noprompt
    }]
    close $channel

    set status [catch {exec timeout 600 magic -dnull -noconsole -rcfile $rc $script \
        < /dev/null > $log 2>@1} message]
    set output [text::slurp $log symmetry]
    if {[string match "*SYMMETRY NO CELL*" $output]} {
        error "$gds holds no cell $core"
    }
    if {$status || ![string match "*SYMMETRY EXTRACTED*" $output] || ![file exists $ext]} {
        set tail [join [lrange [split [string trim $output] \n] end-9 end] \n]
        error "Magic did not extract $core (see $log)\n$tail"
    }
    return $ext
}

# CHECK
set gds [file join $root $layout]
if {![file exists $gds]} {
    puts "$core: FAILED, no layout $layout"
    puts "symmetry: FAIL ($core)"
    exit 1
}
if {[catch {
    set result [symmetry::check_file [extract $core $gds [file join $work $core]]]
} message]} {
    puts "$core: FAILED, $message"
    puts "symmetry: FAIL ($core)"
    exit 1
}
foreach line [dict get $result lines] {
    puts "$core $line"
}
if {[llength [dict get $result failures]]} {
    puts "symmetry: FAIL ([join [dict get $result failures] {, }])"
    exit 1
}
puts "symmetry: PASS, hold_p and hold_n of $core"
