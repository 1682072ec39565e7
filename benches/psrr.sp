* psrr: input-referred supply rejection of the held readout at 1 kHz and 1 MHz
* Ripple is referred to the vdd pin, behind the supply's own impedance.
.include benches/lib/readout_env.spice
.include benches/lib/held.spice
.option gmin=1e-15
vsup vsrc 0 dc {vdd} ac 0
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

* DIFFERENTIAL GAIN
ac dec 10 100 10meg
let gdiff = db(v(out) / (v(sens_a) - v(sens_b)))
meas ac gain_1k find gdiff at=1k
meas ac gain_1meg find gdiff at=1meg
set gain_1k_db = $&gain_1k
set gain_1meg_db = $&gain_1meg
set gain_plot = $curplot

* SUPPLY TO OUTPUT
alter vtemp_a ac = 0
alter vsup ac = 1
ac dec 10 100 10meg
let gsup = db(v(out) / v(vdd))
meas ac sup_1k find gsup at=1k
meas ac sup_1meg find gsup at=1meg

let psrr = $gain_1k_db - sup_1k
let psrr_1meg = $gain_1meg_db - sup_1meg
echo "psrr_db = $&psrr"
echo "psrr_1meg_db = $&psrr_1meg"
let psrr_curve = {$gain_plot}.gdiff - gsup
wrdata psrr_curve.txt psrr_curve
rusage time
.endc
.end
