* drift: calibration from power-up, then 0.5 s of hold, at +2 mV and -2 mV of offset
* Two readouts share the supply and the sequencer, so one transient serves both
* signs: xdut from benches/lib/readout_env.spice at +2 mV, xdut2 at -2 mV.
.include benches/lib/readout_env.spice
.include benches/lib/sequencer.spice
.include benches/lib/power_up.spice

* gmin is a parameter so that a recorded run can repeat this at 1e-12
.param gmin_value=1e-15
.csparam gmin_run={gmin_value}

* SECOND READOUT
xdut2 vdd 0 iref2 vref2 sens_a2 sens_b2 out2 preset cal heron_readout
xsens_a2 sens_a2 temp_a2 0 tmos
xsens_b2 sens_b2 temp_b 0 tmos
xvref2 vref2 0 vref_src
xiref2 iref2 vdd 0 iref_src
cload2 out2 0 10p

* FORCED OFFSETS, in mV at array A
vtemp_a temp_a 0 dc 2
vtemp_a2 temp_a2 0 dc -2
vtemp_b temp_b 0 dc 0

* LEAKAGE MISMATCH
* A real pair of hold nodes does not leak alike. These sources add the stated
* mismatch to hold_p, on top of the leakage of the devices themselves.
* The stated 50 fA is about ten times the leakage of one hold node at
* fast_hot, which leak_n_fa prints from the droop of hold_n on 20 pF.
.param leak_mismatch=50f
ileak xdut.hold_p 0 dc {leak_mismatch}
ileak2 xdut2.hold_p 0 dc {leak_mismatch}

.control
set num_threads=1
option gmin=$&gmin_run
save v(out) v(out2) v(cal) v(xdut.hold_p) v(xdut.hold_n) v(xdut2.hold_p) v(xdut2.hold_n)
tran 200u 0.58 0 2m

meas tran t_cal_fall when v(cal)=0.9 fall=1
let t_start = t_cal_fall + 1m
let t_end = t_cal_fall + 501m
* output of each readout under the name of its instance
let xdut_out = v(out)
let xdut2_out = v(out2)
foreach dut xdut xdut2
  let out_v = {$dut}_out
  let hold_diff = v({$dut}.hold_p) - v({$dut}.hold_n)
  let hold_n = v({$dut}.hold_n)
  meas tran out_start find out_v at=t_start
  meas tran out_end find out_v at=t_end
  meas tran hold_start find hold_diff at=t_start
  meas tran hold_end find hold_diff at=t_end
  meas tran hold_n_start find hold_n at=t_start
  meas tran hold_n_end find hold_n at=t_end
  let drift = 1000 * abs(out_end - out_start)
  let hold_move = 1000 * (hold_end - hold_start)
  let leak_n = 20p * (hold_n_start - hold_n_end) / 0.5 * 1e15
  echo "drift_mv = $&drift"
  echo "hold_move_mv = $&hold_move"
  echo "leak_n_fa = $&leak_n"
end
.endc
.end
