* readout: power-up, calibration, hold, chopped 60 uV at 0.5 Hz, hand motion
.include benches/lib/readout_env.spice
.include benches/lib/sequencer.spice
.include benches/lib/power_up.spice

* CLOCK STOP
* With interval 0 no pin of the readout moves after the hold edge (73.3 ms),
* yet every clock edge sets a time step, so clk stops 10 ms after it, in the
* low half of a period.
.param t_clk_stop=83.47m
.csparam clk_stop={t_clk_stop}
.option gmin=1e-15

* PIXEL STIMULUS
* Array A sees the chopper open from 0.1 s to 1.1 s (half a 0.5 Hz period),
* settling to 0.06 K, i.e. 60 uV at the array node. A slower hand-motion
* pulse of the same height follows from 1.6 s to 2.2 s.
vpower power_a 0 pwl(0 0 0.1 0 0.1001 0.06 1.1 0.06 1.1001 0 1.6 0 1.9 0.06 2.2 0)
xpixel_a power_a temp_a 0 pixel
vtemp_b temp_b 0 dc 0

.control
set num_threads=1
save v(out) v(vref) v(cal) v(sens_a) v(sens_b)
tran 100u 2.2 0 1m

meas tran t_cal_fall when v(cal)=0.9 fall=1
let clk_after = 1000 * (clk_stop - t_cal_fall)
echo "clk_stop_after_hold_ms = $&clk_after"
if clk_after < 10
  echo "error: clk stops less than 10 ms after the hold edge"
  quit 1
end
let hold_edge = 1000 * t_cal_fall
echo "hold_edge_ms = $&hold_edge"

* CHOPPED RESPONSE
meas tran out_cold avg v(out) from=0.08 to=0.1
meas tran out_hot avg v(out) from=1.05 to=1.1
meas tran out_cool avg v(out) from=1.55 to=1.6
let sens_diff = v(sens_a) - v(sens_b)
meas tran in_cold avg sens_diff from=0.08 to=0.1
meas tran in_hot avg sens_diff from=1.05 to=1.1
meas tran in_cool avg sens_diff from=1.55 to=1.6
let dout = out_hot - (out_cold + out_cool) / 2
let din = in_hot - (in_cold + in_cool) / 2
let chop = db(abs(dout / din))
echo "chop_gain_db = $&chop"
let chop_mv = 1000 * dout
echo "chop_step_mv = $&chop_mv"
let held_error = 1000 * abs(out_cold - 0.9)
echo "held_error_mv = $&held_error"

* HAND MOTION
meas tran motion_max max v(out) from=1.6 to=2.2
meas tran motion_min min v(out) from=1.6 to=2.2
let motion = 1000 * (motion_max - motion_min)
echo "motion_pp_mv = $&motion"

* TIME STEPS
* accepted steps while clk runs, against the whole transient
let steps = length(time)
let steps_clocked = mean(time le clk_stop) * steps
echo "steps = $&steps"
echo "steps_clocked = $&steps_clocked"

* waveform for the plot
linearize v(out)
wrdata readout_out.txt v(out)
rusage equations tranpoints accept rejected traniter time
.endc
.end
