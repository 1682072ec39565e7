# Post script of the calibrate bench: output crossings of vref during CAL, and
# when out settles into the 30 mV band against the hold edge
source [file join [file dirname [info script]] wave.tcl]

set samples [wave::read [file join $env(SIGNOFF_DIR) cal_wave.txt]]
puts "cal_crossings = [wave::crossings $samples 0.05]"

set cal [wave::read [file join $env(SIGNOFF_DIR) cal_edge.txt]]
set cal_high [expr {0.5 * [tcl::mathfunc::max {*}[lmap {time value} $cal {set value}]]}]
set cal_rise [wave::edge $cal $cal_high rise]
set cal_fall [wave::edge $cal $cal_high fall]
set settled [expr {max([wave::settle $samples 0.03], $cal_rise)}]
puts "settle_ms = [format %.3f [expr {1000.0 * ($settled - $cal_rise)}]]"
puts "hold_margin_ms = [format %.3f [expr {1000.0 * ($cal_fall - $settled)}]]"
