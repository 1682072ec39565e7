* calibrate_far_start: a full 256-cycle CAL from a hold pair far off its calibrated point
* heron_seq runs an overdue recalibration as a CAL of 256 clock cycles with no
* PRESET, starting from wherever the hold pair has drifted. The pair is first
* calibrated, then held by ties with hold_p moved by start_shift, and the ties
* open before cal rises. cal comes from a logic source through the sequencer's
* output buffer.
.include benches/lib/readout_env.spice
.option gmin=1e-15

vsup vsrc 0 dc {vdd}

* forced offset at array A, in mV
.param offset_mv=0
vtemp_a temp_a 0 dc {offset_mv}
vtemp_b temp_b 0 dc 0
vpreset preset 0 dc 0

* START AND CAL WINDOW
* A positive start_shift raises hold_p - hold_n, which cal_hold then has to
* pull down with its smaller slew current. The stated leakage mismatch of the
* drift bench moves the pair the other way at fast_hot.
.param start_shift=0.45
.param t_cal_on=2m
.param t_cal_off={t_cal_on + 256 * 244.140625e-6}
.csparam shift={start_shift}
.csparam t_off={t_cal_off}

* CAL DRIVE
* force holds cal high for the calibrated point; window is the CAL itself,
* with the 10 ns edges of the sequencer's output bridge.
vforce force 0 dc 1
vwindow window 0 pwl(0 0 {t_cal_on} 0 {t_cal_on + 10e-9} 1 {t_cal_off} 1 {t_cal_off + 10e-9} 0)
bcal_logic cal_a 0 v = {vdd} * max(v(force), v(window))
xbuf_cal cal_a 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* TIES
* 1 nS from each tie source while close is 1, opened over the first 1 us
vtie_p tie_p 0 dc 0
vtie_n tie_n 0 dc 0
vclose close 0 dc 0
vopen open 0 pwl(0 1 1u 0)
btie_p tie_p xdut.xzone.hold_p i = 1n * v(close) * v(open) * v(tie_p, xdut.xzone.hold_p)
btie_n tie_n xdut.xzone.hold_n i = 1n * v(close) * v(open) * v(tie_n, xdut.xzone.hold_n)

.control
set num_threads=1
save v(out) v(vref) v(cal) v(xdut.xzone.hold_p) v(xdut.xzone.hold_n)

* CALIBRATED POINT
op
let calibrated_error = 1000 * abs(v(out) - v(vref))
echo "calibrated_error_mv = $&calibrated_error"
if calibrated_error > 30
  echo "error: out is more than 30 mV from vref at the calibrated point"
  quit 1
end
let hold_p = v(xdut.xzone.hold_p) + shift
let hold_n = v(xdut.xzone.hold_n)
let calibrated_diff = v(xdut.xzone.hold_p) - v(xdut.xzone.hold_n)
set calibrated_text = "$&calibrated_diff"

* FAR START, held by the ties with cal low
alter vtie_p dc = $&hold_p
alter vtie_n dc = $&hold_n
alter vclose dc = 1
alter vforce dc = 0
let t_end = t_off + 20m
tran 20u $&t_end 0 50u

let out_error = v(out) - v(vref)
let hold_diff = v(xdut.xzone.hold_p) - v(xdut.xzone.hold_n)
let start_shift_v = hold_diff[0] - $calibrated_text
let start_error = 1000 * out_error[0]
echo "start_shift_v = $&start_shift_v"
echo "start_error_mv = $&start_error"

* CAL LENGTH AND HOLD EDGE
meas tran t_cal_rise when v(cal)=0.9 rise=1
meas tran t_cal_fall when v(cal)=0.9 fall=1
let cal_cycles = (t_cal_fall - t_cal_rise) / 244.140625u
echo "cal_cycles = $&cal_cycles"
meas tran edge_error find out_error at=t_cal_fall
let hold_edge_error = 1000 * edge_error
echo "hold_edge_error_mv = $&hold_edge_error"

* output error once the switches are open
let t_from = t_cal_fall + 1m
let t_to = t_cal_fall + 20m
meas tran err_max max out_error from=t_from to=t_to
meas tran err_min min out_error from=t_from to=t_to
let cal_error = 1000 * max(abs(err_max), abs(err_min))
echo "cal_error_mv = $&cal_error"
if cal_error > 30
  echo "error: out is more than 30 mV from vref after the hold edge"
  quit 1
end

* SETTLING
* the last entry into the 30 mV band before the hold edge
let error_size = abs(out_error)
meas tran t_settle when error_size=0.03 cross=last from=t_cal_rise to=t_cal_fall
let settle = 1000 * (t_settle - t_cal_rise)
let margin = 1000 * (t_cal_fall - t_settle)
echo "settle_ms = $&settle"
echo "hold_margin_ms = $&margin"
meas tran pair_end find hold_diff at=t_cal_fall
let pair_move = pair_end - hold_diff[0]
echo "cal_pair_move_v = $&pair_move"
rusage time
.endc
.end
