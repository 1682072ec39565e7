# Plots a model record from its wrdata file with gnuplot: out from vref above,
# cal, ready and quiet below
# usage: tclsh scripts/plot_record.tcl WAVE.txt OUT.png TITLE
source [file join [file dirname [info script]] .. meas record_checks.tcl]

lassign $argv wave_path png_path title
if {$title eq ""} {
    puts stderr "usage: plot_record.tcl WAVE.txt OUT.png TITLE"
    exit 2
}
set rows [record::read $wave_path]
set t_stop [lindex $rows end 0]
file mkdir [file dirname $png_path]

# wrdata columns: 2 out, 4 vref, 6 cal, 10 ready, 12 quiet
set script [join [list \
    "set terminal pngcairo noenhanced size 800,420 font ',9'" \
    "set output '$png_path'" \
    "set multiplot title '$title'" \
    "set lmargin 10" \
    "set grid" \
    "set xrange \[0:$t_stop\]" \
    "set size 1,0.62" \
    "set origin 0,0.36" \
    "set ylabel 'out - vref (mV)'" \
    "set yrange \[-300:100\]" \
    "set format x ''" \
    "set key off" \
    "plot '$wave_path' using 1:((\$2-\$4)*1000) with lines lw 1 lc rgb '#1f4e99'" \
    "set size 1,0.36" \
    "set origin 0,0" \
    "set ylabel 'logic'" \
    "set yrange \[-0.2:3.4\]" \
    "set ytics ('quiet' 0.5, 'ready' 1.6, 'cal' 2.7)" \
    "set format x '%g'" \
    "set xlabel 'time (s)'" \
    "plot '$wave_path' using 1:(\$12/2.2) with lines lc rgb '#666666', \
        '' using 1:(1.1+\$10/2.2) with lines lc rgb '#2a8a2a', \
        '' using 1:(2.2+\$6/2.2) with lines lc rgb '#b03030'" \
    "unset multiplot"] \n]
exec gnuplot << $script
puts "plot: $png_path"
