* trim_range: array offset that trim_gm cancels against the hold difference, arrays on the real bias
.include benches/lib/tmos.spice
.include benches/lib/sources.spice

* SUPPLY AND BIAS
vsup vdd 0 dc {vdd}
xiref iref vdd 0 iref_src
xbias iref vbp vbc v_mid ib_ota vdd 0 bias_ref
xlegs vbp vbc ib_lna_a ib_lna_b ib_sub ib_hold ib_trim ib_array vdd 0 zone_bias
* the other blocks' bias inputs, as loads that keep each source in saturation
rload_lna_a ib_lna_a 0 100k noisy=0
rload_lna_b ib_lna_b 0 100k noisy=0
rload_sub ib_sub 0 100k noisy=0
rload_ota ib_ota 0 100k noisy=0
rload_hold ib_hold 0 100k noisy=0

* ARRAYS AND TRIM
xarray sens_a sens_b ib_array vdd 0 array_bias
xtrim hold_p hold_n sens_a sens_b ib_trim vdd 0 trim_gm
xsens_a sens_a 0 0 tmos
xsens_b sens_b 0 0 tmos
vhold_n hold_n 0 dc 0.9
vhold_p hold_p 0 dc 0.9

.control
set num_threads=1
op
let vm = v(v_mid)
alter vhold_n dc = $&vm

* HOLD SWEEP OVER THE WHOLE RANGE
dc vhold_p 0.35 1.45 0.01
let trim = 1000 * (v(sens_a) - v(sens_b))
let dh = v(hold_p) - v(hold_n)
meas dc trim_min min trim
meas dc trim_max max trim
meas dc trim_m035 find trim when dh=-0.35
meas dc trim_p035 find trim when dh=0.35
meas dc trim_m03 find trim when dh=-0.3
meas dc trim_p03 find trim when dh=0.3
let slope = (trim_p03 - trim_m03) / 0.6
echo "trim_min_mv = $&trim_min"
echo "trim_max_mv = $&trim_max"
echo "trim_at_minus035_mv = $&trim_m035"
echo "trim_at_plus035_mv = $&trim_p035"
echo "trim_slope_mv_per_v = $&slope"
rusage time
.endc
.end
