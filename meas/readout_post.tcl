# Post script of the readout bench: CPU time and solver effort of the
# transient
source [file join [file dirname [info script]] runlog.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
set cpu [runlog::cpu_seconds $log]
puts "cpu_s = $cpu"

set usage [runlog::usage $log]
foreach key {equations accepted rejected iterations} {
    puts "${key}_count = [dict get $usage $key]"
}
puts "cpu_ms_per_step = [format %.2f [expr {1000.0 * $cpu / [dict get $usage points]}]]"
