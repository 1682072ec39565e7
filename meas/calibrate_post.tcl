# Post script of the calibrate bench: output crossings of vref during CAL
source [file join [file dirname [info script]] wave.tcl]

set samples [wave::read [file join $env(SIGNOFF_DIR) cal_wave.txt]]
puts "cal_crossings = [wave::crossings $samples 0.05]"
