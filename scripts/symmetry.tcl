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

# CHECK
set gds [file join $root $layout]
if {![file exists $gds]} {
    puts "$core: FAILED, no layout $layout"
    puts "symmetry: FAIL ($core)"
    exit 1
}
if {[catch {
    set options {
        extract do capacitance
        extract do coupling
        extract no resistance
    }
    set result [symmetry::check_file [magic_ext::extract $core $gds [file join $work $core] $options]]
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
