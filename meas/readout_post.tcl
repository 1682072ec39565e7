# Post script of the readout bench: CPU time of the transient
source [file join [file dirname [info script]] runlog.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
puts "cpu_s = [runlog::cpu_seconds $log]"
