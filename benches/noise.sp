* noise: input-referred noise of the held readout, 0.5 to 5 Hz, from .noise
* The arrays are noiseless models in the specification, so their own device
* noise is taken out by the post script.
*
* ngspice solves the operating point again for .noise, and from scratch it
* does not find the held point (the hold-mode cells have nodes fed by pA).
* The noise run therefore goes back to cal high, where the point is found
* every time, with each hold node held in the band by 1 F to its tie source.
* The loop is then far below the band, so the small-signal circuit is the
* held one: the hold nodes are still, and the cal_hold output sees a short.
.include benches/lib/readout_env.spice
.include benches/lib/held.spice
chold_p tie_p xdut.hold_p 1
chold_n tie_n xdut.hold_n 1
.csparam vdd_value={vdd}
.option gmin=1e-15
vsup vsrc 0 dc {vdd}
vtemp_a temp_a 0 dc 0 ac 1
vtemp_b temp_b 0 dc 0

.control
set num_threads=1

* CALIBRATED POINT, THEN HOLD
op
let hold_p = v(xdut.hold_p)
let hold_n = v(xdut.hold_n)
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

* OUTPUT NOISE, TOTAL AND BY DEVICE
alter vcal dc = $&vdd_value
alter rtie_p resistance = 1e18
alter rtie_n resistance = 1e18
* the integrated plot is the current one after the analysis
noise v(out) vtemp_a lin 46 0.5 5 1
print all > noise_totals.txt

* DENSITY, with the arrays' own part for the post script to take out
setplot previous
let array_a = "onoise.m.xsens_a.xm1.msky130_fd_pr__nfet_01v8"
let array_b = "onoise.m.xsens_b.xm1.msky130_fd_pr__nfet_01v8"
wrdata noise_density.txt onoise_spectrum array_a array_b

* GAIN IN THE BAND
ac lin 10 0.5 5
let gdiff = mag(v(out) / (v(sens_a) - v(sens_b)))
wrdata gain_band.txt gdiff

.endc
.end
