* trim_block: array currents against the hold difference, for the model
.include benches/lib/tmos.spice
.include benches/lib/sources.spice

* SUPPLY AND BIAS
vsup vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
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
echo "v_mid = $&vm"
alter vhold_n dc = $&vm

* HOLD SWEEP OVER THE WHOLE RANGE
* the array currents flow through each tmos ammeter
let start = vm - 0.55
let stop = vm + 0.55
dc vhold_p $&start $&stop 0.005
let dh = v(hold_p) - v(hold_n)
let ia = i(v.xsens_a.vamm)
let ib = i(v.xsens_b.vamm)
let steer = ia - ib
meas dc steer_min min steer
meas dc steer_max max steer
meas dc steer_m01 find steer when dh=-0.01
meas dc steer_p01 find steer when dh=0.01
meas dc steer_0 find steer when dh=0
meas dc ib_0 find ib when dh=0
meas dc ia_m01 find ia when dh=-0.01
meas dc ia_p01 find ia when dh=0.01
let sens_a = v(sens_a)
meas dc va_m01 find sens_a when dh=-0.01
meas dc va_p01 find sens_a when dh=0.01
let g_t = (steer_p01 - steer_m01) / 0.02
let gm_array = (ia_p01 - ia_m01) / (va_p01 - va_m01)
echo "trim_steer_min = $&steer_min"
echo "trim_steer_max = $&steer_max"
echo "trim_steer_0 = $&steer_0"
echo "trim_g = $&g_t"
echo "array_b_current = $&ib_0"
echo "array_gm = $&gm_array"
.endc
.end
