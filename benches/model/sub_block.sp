* sub_block: gain, pole, offset and output swing of the subtractor with sub_fb, for the model
.include benches/lib/tmos.spice
.include benches/lib/sources.spice

* SUPPLY, REFERENCES AND BIAS
vsup vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
xbias iref vbp vbc v_mid ib_ota vdd 0 bias_ref
xlegs vbp vbc ib_lna_a ib_lna_b ib_sub ib_hold ib_trim ib_array vdd 0 zone_bias
* the other blocks' bias inputs, as loads that keep each source in saturation
rload_lna_a ib_lna_a 0 100k noisy=0
rload_lna_b ib_lna_b 0 100k noisy=0
rload_hold ib_hold 0 100k noisy=0
rload_trim ib_trim 0 100k noisy=0
rload_array ib_array 0 100k noisy=0

* DRIVE, at the common mode of the low-noise outputs, which follow the arrays
iarray vdd sens dc 1.125u
xsens sens 0 0 tmos
ecm cm 0 sens 0 1
vdiff_a in_a cm dc 0 ac 0.5
vdiff_b cm in_b dc 0 ac 0.5

* SUBTRACTOR, its feedback and its loads
xsub_fb in_a in_b sub_n sub_p out vref 0 sub_fb
xsub sub_p sub_n out ib_sub vdd 0 subtractor
xota out vref ota_out ib_ota vdd 0 cal_ota
cload out 0 10p
cw_sub_p sub_p 0 10f
cw_sub_n sub_n 0 10f
cw_ota_out ota_out 0 10f

.control
set num_threads=1
op
let offset_out = v(out) - v(vref)
echo "sub_out_offset = $&offset_out"

ac dec 20 0.5 10meg
let gdiff = mag((v(out) - v(vref)) / (v(in_a) - v(in_b)))
meas ac sub_gain find gdiff at=2
let g3db = sub_gain / sqrt(2)
meas ac sub_pole when gdiff=g3db fall=1
echo "sub_gain = $&sub_gain"
echo "sub_pole = $&sub_pole"

* OUTPUT SWING, where the large-signal gain has fallen to half
let half = sub_gain / 2
set half_gain = "$&half"
dc vdiff_a -0.06 0.06 0.001
let slope = deriv(v(out))
meas dc swing_low find v(out) when slope=$half_gain rise=1
meas dc swing_high find v(out) when slope=$half_gain fall=last
echo "sub_swing_low = $&swing_low"
echo "sub_swing_high = $&swing_high"
.endc
.end
