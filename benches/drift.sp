* drift: calibration from power-up, then 0.5 s of hold, with +2 mV and -2 mV of offset
.include benches/lib/readout_env.spice
.include benches/lib/sequencer.spice
.include benches/lib/power_up.spice

* gmin is a parameter so that a recorded run can repeat this at 1e-12
.param gmin_value=1e-15
.csparam gmin_run={gmin_value}

* forced offset at array A, in mV
.param offset_mv=2
vtemp_a temp_a 0 dc {offset_mv}
vtemp_b temp_b 0 dc 0

* LEAKAGE MISMATCH
* A real pair of hold nodes does not leak alike. This source adds the stated
* mismatch to hold_p, on top of the leakage of the devices themselves.
* leak_n_fa prints the leakage of hold_n alone (from its droop on 20 pF),
* against which the stated mismatch can be read.
.param leak_mismatch=50f
ileak xdut.hold_p 0 dc {leak_mismatch}

.control
set num_threads=1
option gmin=$&gmin_run
save v(out) v(cal) v(xdut.hold_p) v(xdut.hold_n)
foreach offset 2 -2
  alterparam offset_mv = $offset
  reset
  tran 200u 0.58 0 2m
  meas tran t_cal_fall when v(cal)=0.9 fall=1
  let t_start = t_cal_fall + 1m
  let t_end = t_cal_fall + 501m
  meas tran out_start find v(out) at=t_start
  meas tran out_end find v(out) at=t_end
  let drift = 1000 * abs(out_end - out_start)
  echo "drift_mv = $&drift"
  let hold_diff = v(xdut.hold_p) - v(xdut.hold_n)
  meas tran hold_start find hold_diff at=t_start
  meas tran hold_end find hold_diff at=t_end
  let hold_move = 1000 * (hold_end - hold_start)
  echo "hold_move_mv = $&hold_move"
  meas tran hold_n_start find v(xdut.hold_n) at=t_start
  meas tran hold_n_end find v(xdut.hold_n) at=t_end
  let leak_n = 20p * (hold_n_start - hold_n_end) / 0.5 * 1e15
  echo "leak_n_fa = $&leak_n"
end
.endc
.end
