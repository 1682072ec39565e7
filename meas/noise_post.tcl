# Post script of the noise bench: readout noise without the arrays' own noise
source [file join [file dirname [info script]] noise.tcl]

# An op found by the transient fallback left both arrays off once while out
# still sat on vref, so such a run is refused.
source [file join [file dirname [info script]] runlog.tcl]
set fallbacks [runlog::transient_ops [file join $env(SIGNOFF_DIR) run.log]]
if {$fallbacks} {
    error "noise: $fallbacks operating points came from ngspice's transient fallback"
}

set totals [noise::read_totals [file join $env(SIGNOFF_DIR) noise_totals.txt]]
set gain [noise::mean_gain [file join $env(SIGNOFF_DIR) gain_band.txt]]
set arrays [expr {hypot([noise::instance_total $totals xsens_a], [noise::instance_total $totals xsens_b]) / $gain}]
set readout [noise::input_referred $totals {xsens_a xsens_b} $gain]

puts [format "arrays_uv = %.4f" [expr {$arrays * 1e6}]]
puts [format "noise_uv = %.4f" [expr {$readout * 1e6}]]

# LOUDEST DEVICES AT THE OUTPUT
foreach entry [noise::contributors $totals 8 {xsens_a xsens_b}] {
    lassign $entry device value
    puts [format "contributor %-28s %.3f mV at out" $device [expr {$value * 1000}]]
}

# NOISE BY BLOCK, at the input
dict for {block value} [noise::blocks $totals] {
    if {$block in {xsens_a xsens_b}} {
        continue
    }
    puts [format "noise_block_%s_uv = %.4f" [string range $block 1 end] [expr {$value / $gain * 1e6}]]
}
