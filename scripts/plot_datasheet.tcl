# Datasheet curves from a signoff sim folder, with gnuplot
# usage: tclsh scripts/plot_datasheet.tcl SIMDIR OUTDIR
# SIMDIR holds spec/BENCH/CORNER/ of the gain, noise, psrr and calibrate benches.
source [file join [file dirname [info script]] .. meas wave.tcl]
source [file join [file dirname [info script]] .. meas noise.tcl]
source [file join [file dirname [info script]] .. meas model_fit.tcl]

lassign $argv simdir outdir
if {$outdir eq ""} {
    puts stderr "usage: plot_datasheet.tcl SIMDIR OUTDIR"
    exit 2
}
set corners {tt slow_cold fast_hot}
file mkdir $outdir

proc run_file {bench corner name} {
    global simdir
    return [file join $simdir spec $bench $corner $name]
}

# One data file for each corner, columns as given; a missing run stops the plot.
proc write_data {name rows} {
    global outdir
    set path [file join $outdir $name.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc plot {png settings curves} {
    global outdir
    set png_path [file join $outdir $png]
    set lines [list "set terminal pngcairo size 640,360 font ',9' noenhanced" "set output '$png_path'" "set grid" {*}$settings]
    lappend lines "plot [join $curves {, }]"
    exec gnuplot << [join $lines \n]
    puts "plot: $png_path"
}

# One curve a corner from a two-column wrdata file of a bench, x scaled
proc corner_curves {bench file {scale 1}} {
    global corners
    set curves {}
    foreach corner $corners {
        set rows {}
        foreach {x y} [wave::read [run_file $bench $corner $file]] {
            lappend rows [list [expr {$x * $scale}] $y]
        }
        lappend curves "'[write_data ${bench}_$corner $rows]' using 1:2 with lines lw 1.5 title '$corner'"
    }
    return $curves
}

# GAIN
plot gain_frequency.png {
    "set logscale x" "set xlabel 'frequency (Hz)'" "set ylabel 'differential gain (dB)'"
    "set yrange \[0:70\]" "set title 'Held readout gain, extracted core'"
} [corner_curves gain gain_curve.txt]

# NOISE DENSITY, without the arrays, at the input
set curves {}
foreach corner $corners {
    set gain [noise::mean_gain [run_file noise $corner gain_band.txt]]
    set rows {}
    foreach {frequency density} [modelfit::input_density [run_file noise $corner noise_density.txt] $gain] {
        lappend rows [list $frequency [expr {$density * 1e9}]]
    }
    lappend curves "'[write_data noise_$corner $rows]' using 1:2 with lines lw 1.5 title '$corner'"
}
plot noise_density.png {
    "set logscale xy" "set xrange \[0.4:6\]" "set xlabel 'frequency (Hz)'" "set ylabel 'input noise (nV/sqrt(Hz))'"
    "set title 'Readout input-referred noise density, 0.5 to 5 Hz, from .noise'"
} $curves

# SUPPLY REJECTION
plot psrr_frequency.png {
    "set logscale x" "set xlabel 'frequency (Hz)'" "set ylabel 'input-referred rejection (dB)'"
    "set title 'Supply rejection of the held readout, ripple at the vdd pin'"
} [corner_curves psrr psrr_curve.txt]

# CALIBRATION FROM POWER-UP
plot calibration.png {
    "set xlabel 'time (ms)'" "set ylabel 'out (V)'" "set xrange \[0:95\]" "set yrange \[0.8:1.0\]"
    "set title 'Calibration from power-up: preset to 10.8 ms, CAL to the hold edge at 73.3 ms'"
} [corner_curves calibrate cal_out.txt 1000]

foreach path [glob -nocomplain [file join $outdir *.dat]] {
    file delete $path
}
