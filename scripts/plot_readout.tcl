# Plots out against time from the readout bench's wrdata file, with gnuplot
# usage: tclsh scripts/plot_readout.tcl WAVE.txt OUT.png
source [file join [file dirname [info script]] .. meas wave.tcl]

lassign $argv wave_path png_path
if {$png_path eq ""} {
    puts stderr "usage: plot_readout.tcl WAVE.txt OUT.png"
    exit 2
}
set samples [wave::read $wave_path]
file mkdir [file dirname $png_path]

set data [file rootname $png_path].dat
set channel [open $data w]
foreach {time value} $samples {
    puts $channel "$time $value"
}
close $channel

set script [join [list \
    "set terminal pngcairo size 640,360 font ',9'" \
    "set output '$png_path'" \
    "set xlabel 'time (s)'" \
    "set ylabel 'out (V)'" \
    "set grid" \
    "set xrange \[0:2.2\]" \
    "set yrange \[0.8:0.95\]" \
    "set key off" \
    "set title 'Readout from power-up at tt: calibration, 60 uV chop, hand motion'" \
    "plot '$data' using 1:2 with lines lw 1.5"] \n]
exec gnuplot << $script
file delete $data
puts "plot: $png_path"
