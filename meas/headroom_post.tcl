# Post script of the headroom bench: the worst saturation margin of the sweep
source [file join [file dirname [info script]] headroom.tcl]

set files [lsort -dictionary [glob -nocomplain -directory $env(SIGNOFF_DIR) show_*.txt]]
if {[llength $files] != 15} {
    error "headroom: expected 15 operating points, found [llength $files]"
}
set tables {}
foreach path $files {
    lappend tables [file tail $path] [headroom::read_show $path]
}
lassign [headroom::worst $tables] margin device label
puts "worst device: $device at [file rootname $label]"
puts [format "headroom_mv = %.1f" [expr {$margin * 1000}]]
