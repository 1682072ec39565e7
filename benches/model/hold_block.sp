* hold_block: signed move of out over a hold from the calibrated point, on transistors, for the model
* The pair is calibrated with cal high, then held by ties to the calibrated
* voltages with cal low. The ties open 1 us into the transient, so the pair
* then moves with its own leakage and the stated mismatch, as in the drift
* bench, over t_hold.
.include benches/lib/readout_env.spice
.csparam vdd_value={vdd}
.option gmin=1e-15
.param t_hold=0.5
.csparam t_hold_run={t_hold}

vsup vsrc 0 dc {vdd}
vtemp_a temp_a 0 dc 0
vtemp_b temp_b 0 dc 0
vpreset preset 0 dc 0
vcal cal 0 dc {vdd}

* TIES
* 1 nS from each tie source while vclose is 1 and vopen has not yet fallen
vtie_p tie_p 0 dc 0
vtie_n tie_n 0 dc 0
vclose close 0 dc 0
vopen open 0 pwl(0 1 1u 0)
btie_p tie_p xdut.xzone.hold_p i = 1n * v(close) * v(open) * v(tie_p, xdut.xzone.hold_p)
btie_n tie_n xdut.xzone.hold_n i = 1n * v(close) * v(open) * v(tie_n, xdut.xzone.hold_n)

* LEAKAGE MISMATCH, drawn out of hold_p as in the drift bench
.param leak_mismatch=50f
ileak xdut.xzone.hold_p 0 dc {leak_mismatch}

.control
set num_threads=1
save v(out) v(vref) v(xdut.xzone.hold_p) v(xdut.xzone.hold_n)

foreach offset 2 -2
  * CALIBRATED POINT
  alter vtemp_a dc = $offset
  alter vclose dc = 0
  alter vcal dc = $&vdd_value
  op
  let hold_p = v(xdut.xzone.hold_p)
  let hold_n = v(xdut.xzone.hold_n)

  * HELD POINT
  alter vtie_p dc = $&hold_p
  alter vtie_n dc = $&hold_n
  alter vclose dc = 1
  alter vcal dc = 0
  op
  let held_error = 1000 * abs(v(out) - v(vref))
  if held_error > 30
    echo "error: out is more than 30 mV from vref in the held state at $offset mV"
    quit 1
  end

  * HOLD
  tran 1m $&t_hold_run 0 2m
  let error = v(out) - v(vref)
  let last = length(error) - 1
  let t_half = t_hold_run / 2
  meas tran error_half find error at=t_half
  let move = 1000 * (error[last] - error[0])
  let move_half = 1000 * (error_half - error[0])
  let hold_diff = 1000 * (v(xdut.xzone.hold_p)[last] - v(xdut.xzone.hold_n)[last]
+                 - v(xdut.xzone.hold_p)[0] + v(xdut.xzone.hold_n)[0])
  echo "hold_move_mv_$offset = $&move"
  echo "hold_move_half_mv_$offset = $&move_half"
  echo "hold_pair_move_mv_$offset = $&hold_diff"
  rusage time
end
.endc
.end
