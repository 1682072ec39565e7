* lna_block: gain, pole and offset of the two low-noise op-amps with lna_fb, for the model
* The leaves are simulated, with the wire loads that lna_loop gives them, so a
* slip in a leaf moves the model. The subtractor and its feedback are the load.
.include benches/lib/tmos.spice
.include benches/lib/sources.spice

* SUPPLY, REFERENCES AND BIAS
vsup vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
xbias iref vbp vbc v_mid ib_ota vdd 0 bias_ref
xlegs vbp vbc ib_a ib_b ib_sub ib_hold ib_trim ib_array vdd 0 zone_bias
* the other blocks' bias inputs, as loads that keep each source in saturation
rload_ota ib_ota 0 100k noisy=0
rload_hold ib_hold 0 100k noisy=0
rload_trim ib_trim 0 100k noisy=0
rload_array ib_array 0 100k noisy=0

* ARRAYS
* 1 uA from array_bias plus the 125 nA pedestal of trim_gm at mid-scale
iarray_a vdd sens_a dc 1.125u
iarray_b vdd sens_b dc 1.125u
xsens_a sens_a temp_a 0 tmos
xsens_b sens_b temp_b 0 tmos
vtemp_a temp_a 0 dc 0 ac 0.5
vtemp_b temp_b 0 dc 0 ac 0.5 180

* AMPLIFIERS AND FEEDBACK
xlna_a sens_a fb_a out_a ib_a vdd 0 lna
xlna_b sens_b fb_b out_b ib_b vdd 0 lna
xlna_fb out_a fb_a fb_b out_b 0 lna_fb

* NEXT STAGE
xsub_fb out_a out_b sub_n sub_p out vref 0 sub_fb
xsub sub_p sub_n out ib_sub vdd 0 subtractor
cload out 0 10p

* WIRE LOADS, as lna_loop gives the leaves
cw_out_a out_a 0 20f
cw_out_b out_b 0 20f
cw_fb_a fb_a 0 10f
cw_fb_b fb_b 0 10f
cw_sens_a sens_a 0 30f
cw_sens_b sens_b 0 30f
cw_a_x xlna_a.x 0 10f
cw_a_y xlna_a.y 0 10f
cw_a_tail xlna_a.tail 0 20f
cw_a_mir xlna_a.mir 0 10f
cw_a_deg3 xlna_a.deg3 0 5f
cw_a_deg4 xlna_a.deg4 0 5f
cw_a_pbias xlna_a.pbias 0 10f
cw_b_x xlna_b.x 0 10f
cw_b_y xlna_b.y 0 10f
cw_b_tail xlna_b.tail 0 20f
cw_b_mir xlna_b.mir 0 10f
cw_b_deg3 xlna_b.deg3 0 5f
cw_b_deg4 xlna_b.deg4 0 5f
cw_b_pbias xlna_b.pbias 0 10f

.control
set num_threads=1
op
let diff_in = v(sens_a) - v(sens_b)
let diff_out = v(out_a) - v(out_b)
let cm_out = (v(out_a) + v(out_b)) / 2
echo "lna_in_diff = $&diff_in"
echo "lna_out_diff = $&diff_out"
echo "lna_out_cm = $&cm_out"

ac dec 20 0.5 10meg
let gdiff = mag((v(out_a) - v(out_b)) / (v(sens_a) - v(sens_b)))
meas ac lna_gain find gdiff at=2
let g3db = lna_gain / sqrt(2)
meas ac lna_pole when gdiff=g3db fall=1
echo "lna_gain = $&lna_gain"
echo "lna_pole = $&lna_pole"
.endc
.end
