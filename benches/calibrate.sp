* calibrate: power-up, preset, calibration and 20 ms of hold
.include benches/lib/readout_env.spice
.include benches/lib/sequencer.spice
.include benches/lib/power_up.spice
.option gmin=1e-15

* forced offset at array A, in mV (1 K of pixel rise shifts it by 1 mV)
.param offset_mv=0
vtemp_a temp_a 0 dc {offset_mv}
vtemp_b temp_b 0 dc 0

.control
set num_threads=1
save v(out) v(vref) v(preset) v(cal) v(xdut.xzone.out_a) v(xdut.xzone.out_b) v(xdut.xzone.hold_p) v(xdut.xzone.hold_n) i(vsup) i(v.xsens_a.vamm) i(v.xsens_b.vamm)
tran 20u 95m 0 50u
let out_error = v(out) - v(vref)
let lna_diff = v(xdut.xzone.out_a) - v(xdut.xzone.out_b)
let hold_diff = v(xdut.xzone.hold_p) - v(xdut.xzone.hold_n)

* hold edge after reset release
meas tran t_cal_fall when v(cal)=0.9 fall=1
meas tran t_pre_fall when v(preset)=0.9 fall=1
let hold = (t_cal_fall - 3m) * 1000
echo "hold_ms = $&hold"

* offset before calibration, from the LNA outputs at the end of preset
let t_pre = t_pre_fall - 0.5m
meas tran dab find lna_diff at=t_pre
let offset = dab / 50 * 1e6
echo "offset_precal_uv = $&offset"

* output error once the switches are open
let t_from = t_cal_fall + 1m
let t_to = t_cal_fall + 20m
meas tran err_max max out_error from=t_from to=t_to
meas tran err_min min out_error from=t_from to=t_to
let err = 1000 * max(abs(err_max), abs(err_min))
echo "cal_error_mv = $&err"

* hold excursion against the +/-0.35 V of full steering
meas tran dhold find hold_diff at=t_to
let share = 100 * abs(dhold) / 0.35
echo "hold_share_pct = $&share"

* supply current in hold, without the arrays
let t_idle = t_cal_fall + 5m
meas tran i_sup avg i(vsup) from=t_idle to=t_to
meas tran i_arr_a avg i(v.xsens_a.vamm) from=t_idle to=t_to
meas tran i_arr_b avg i(v.xsens_b.vamm) from=t_idle to=t_to
let supply = (-i_sup - i_arr_a - i_arr_b) * 1e6
echo "supply_ua = $&supply"

* supply current in CAL, with cal_ota's leg switched in
let t_cal_from = t_pre_fall + 20m
let t_cal_to = t_cal_fall - 1m
meas tran i_sup_cal avg i(vsup) from=t_cal_from to=t_cal_to
meas tran i_arr_a_cal avg i(v.xsens_a.vamm) from=t_cal_from to=t_cal_to
meas tran i_arr_b_cal avg i(v.xsens_b.vamm) from=t_cal_from to=t_cal_to
let supply_cal = (-i_sup_cal - i_arr_a_cal - i_arr_b_cal) * 1e6
echo "supply_cal_ua = $&supply_cal"

* output during calibration, zero outside it, for the crossing count and the
* settle time
let dout = out_error * (time gt t_pre_fall) * (time lt t_cal_fall)
wrdata cal_wave.txt dout
wrdata cal_edge.txt v(cal)

* output from power-up, for the datasheet
wrdata cal_out.txt v(out)
rusage time
.endc
.end
