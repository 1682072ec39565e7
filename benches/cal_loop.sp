cal_loop: calibration loop gain at the calibrated point, Tian probe between cal_ota and cal_hold
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
.option gmin=1e-15

* SUPPLY AND REFERENCES
Vsupply vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
vpreset preset 0 dc 0
vcal cal 0 dc {vdd}

* ARRAYS
xsens_a sens_a 0 0 tmos
xsens_b sens_b 0 0 tmos

* READOUT
* Wired as heron_readout, with shared_core's leg switch, except that cal_hold
* takes its input from hold_in so that the probe can open the loop at the
* cal_ota output.
xbias iref vbp vbc v_mid ib_ota vdd 0 bias_ref
xlegs vbp vbc ib_lna_a ib_lna_b ib_sub ib_hold ib_trim ib_array vdd 0 zone_bias
xarray sens_a sens_b ib_array vdd 0 array_bias
xlna_a sens_a fb_a out_a ib_lna_a vdd 0 lna
xlna_b sens_b fb_b out_b ib_lna_b vdd 0 lna
xlna_fb out_a fb_a fb_b out_b 0 lna_fb
xsub sub_p sub_n out ib_sub vdd 0 subtractor
xsub_fb out_a out_b sub_n sub_p out vref 0 sub_fb
xleg ib_ota cal ib_ota_on 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xota out vref ota_out ib_ota_on vdd 0 cal_ota
xhold hold_in v_mid preset cal hold_p hold_n ib_hold vdd 0 cal_hold
xtrim hold_p hold_n sens_a sens_b ib_trim vdd 0 trim_gm

* WIRE LOADS, as in heron_readout
cw_out_a out_a 0 20f
cw_out_b out_b 0 20f
cw_fb_a fb_a 0 10f
cw_fb_b fb_b 0 10f
cw_sub_p sub_p 0 10f
cw_sub_n sub_n 0 10f
cw_ota_out ota_out 0 20f
cw_hold_p hold_p 0 15f
cw_hold_n hold_n 0 15f
cw_sens_a sens_a 0 30f
cw_sens_b sens_b 0 30f
cw_v_mid v_mid 0 10f
.include benches/lib/cal_loads.spice

* LOOP PROBE
* The probe carries no DC, so the operating point is the calibrated one.
Vprobe ota_out hold_in dc 0 ac 1
Iprobe 0 ota_out dc 0 ac 0

* LOAD
cload out 0 10p

.control
set num_threads=1
save v(out) v(vref) v(ota_out) v(hold_in) v(hold_p) v(hold_n) i(vprobe)

* CALIBRATED POINT
op
let out_v = v(out)
let vref_v = v(vref)
let hold_v = v(hold_p) - v(hold_n)
if length(out_v) = 0
  echo "ERROR: no operating point"
  quit 1
end
let error_mv = 1000*(out_v - vref_v)
let hold_mv = 1000*hold_v
echo "op_error_mv = $&error_mv"
echo "hold_diff_mv = $&hold_mv"
if abs(error_mv) > 30
  echo "ERROR: out is more than 30 mV from vref at the calibrated point"
  quit 1
end

* VOLTAGE INJECTION
ac dec 40 0.01 1meg
let tv = -v(ota_out)/v(hold_in)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.01 1meg
let ti = (1 - i(vprobe))/i(vprobe)

* LOOP GAIN
* A failed meas keeps its old value, so each result starts out of range.
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf = -1
let phase_ugf = 1
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
if ugf < 0 | phase_ugf > 0
  echo "ERROR: the loop gain has no unity crossing"
  quit 1
end

let pm = 180 + phase_ugf
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
rusage time
.endc
.end
