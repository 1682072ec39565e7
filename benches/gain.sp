* gain: differential gain of the held readout, 0.5 to 5 Hz
.include benches/lib/readout_env.spice
.include benches/lib/held.spice
.option gmin=1e-15
vsup vsrc 0 dc {vdd}
vtemp_a temp_a 0 dc 0 ac 1
vtemp_b temp_b 0 dc 0

.control
set num_threads=1

* CALIBRATED POINT, THEN HOLD
op
let hold_p = v(xdut.xzone.hold_p)
let hold_n = v(xdut.xzone.hold_n)
alter vtie_p dc = $&hold_p
alter vtie_n dc = $&hold_n
alter rtie_p resistance = 1e9
alter rtie_n resistance = 1e9
alter vcal dc = 0
op
let held_error = 1000 * abs(v(out) - v(vref))
echo "held_error_mv = $&held_error"
if held_error > 30
  echo "error: out is more than 30 mV from vref in the held state"
  quit 1
end

* GAIN
ac dec 20 0.1 100k
let gdiff = db(v(out) / (v(sens_a) - v(sens_b)))
meas ac g05 find gdiff at=0.5
meas ac g1 find gdiff at=1
meas ac g2 find gdiff at=2
meas ac g5 find gdiff at=5
echo "gain_db = $&g05"
echo "gain_db = $&g1"
echo "gain_db = $&g2"
echo "gain_db = $&g5"
echo "gain_2hz_db = $&g2"
wrdata gain_curve.txt gdiff
let glow = g2 - 3
meas ac bw_hz when gdiff=glow fall=1
let bw = bw_hz / 1000
echo "bandwidth_khz = $&bw"
rusage time
.endc
.end
