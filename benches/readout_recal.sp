* readout_recal: a recalibration falls due during the chopped response and waits for quiet
* Interval code 2 asks for a recalibration 1 s after the hold edge, while array
* A is warm. The motion logic holds quiet low from the chop's opening until
* 1.45 s, so the sequencer retries every 0.25 s and recalibrates at the first
* retry with quiet high, once the pixel has cooled.
.include benches/lib/readout_env.spice
.include benches/lib/sequencer.spice
.include benches/lib/power_up_supply.spice
.option gmin=1e-15

* SEQUENCER, interval code 2 (1 s), quiet from the bench
vquiet quiet_src 0 pwl(0 {vdd} 0.1 {vdd} 0.1001 0 1.45 0 1.4501 {vdd})
rquiet quiet_src quiet 50 noisy=0
cquiet quiet 0 0.2p
vint2 int2 0 dc 0
vint1 int1 0 dc {vdd}
vint0 int0 0 dc 0
xseq clk rst_n quiet int2 int1 int0 preset cal ready vdd 0 seq_recal
cready ready 0 1p

* PIXEL STIMULUS, the chopper open from 0.1 s to 1.1 s, 60 uV at the array
vpower power_a 0 pwl(0 0 0.1 0 0.1001 0.06 1.1 0.06 1.1001 0)
xpixel_a power_a temp_a 0 pixel
vtemp_b temp_b 0 dc 0

.control
set num_threads=1
save v(out) v(vref) v(cal) v(ready) v(quiet)
tran 100u 1.75 0 1m

meas tran t_hold when v(cal)=0.9 fall=1
meas tran t_recal when v(cal)=0.9 rise=2
meas tran t_recal_hold when v(cal)=0.9 fall=2
meas tran quiet_at_recal find v(quiet) at=t_recal
let hold_ms = 1000 * t_hold
echo "hold_edge_ms = $&hold_ms"
echo "recal_start_s = $&t_recal"
let wait = t_recal - t_hold
echo "recal_after_hold_s = $&wait"
echo "quiet_at_recal_v = $&quiet_at_recal"

* cal must stay low while quiet is low
meas tran cal_max_quiet_low max v(cal) from=0.1 to=1.45
echo "cal_max_quiet_low_v = $&cal_max_quiet_low"
let t_after = t_recal_hold + 10m
let t_end = t_recal_hold + 100m
meas tran out_after avg v(out) from=t_after to=t_end
let recal_error = 1000 * abs(out_after - 0.9)
echo "recal_error_mv = $&recal_error"

meas tran out_cold avg v(out) from=0.08 to=0.1
meas tran out_hot avg v(out) from=1.05 to=1.1
let chop_mv = 1000 * (out_hot - out_cold)
echo "chop_step_mv = $&chop_mv"
rusage time
.endc
.end
