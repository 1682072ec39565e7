* noise: input-referred noise of the held readout, 0.5 to 5 Hz, from .noise
* The arrays are noiseless models in the specification, so their own device
* noise is taken out by the post script.
*
* The held state is that of the gain bench: cal low, each hold node on its
* tie at the calibrated voltage. ngspice solves the operating point again for
* .noise, so an op of the same circuit right after it prints where out sat.
.include benches/lib/readout_env.spice
.include benches/lib/held.spice
.option gmin=1e-15
* With cal_ota's leg cut in hold its nodes carry only leakage, and the op
* inside .noise then needs more than the default 100 iterations a gmin step.
.option itl1=1000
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

* OUTPUT NOISE, TOTAL AND BY DEVICE
* The op inside .noise misses the held point at gmin 1e-15 and falls back to
* a transient op that leaves both arrays off with out still on vref. With the
* ties at 1 kOhm (the 1e12 H still isolates the hold nodes in the band) the
* hold nodes no longer feel gmin, so it goes back to 1e-12.
alter rtie_p resistance = 1e3
alter rtie_n resistance = 1e3
option gmin=1e-12
* the integrated plot is the current one after the analysis
noise v(out) vtemp_a lin 46 0.5 5 1
print all > noise_totals.txt

* DENSITY, with the arrays' own part for the post script to take out
setplot previous
let array_a = "onoise.m.xsens_a.xm1.msky130_fd_pr__nfet_01v8"
let array_b = "onoise.m.xsens_b.xm1.msky130_fd_pr__nfet_01v8"
wrdata noise_density.txt onoise_spectrum array_a array_b

* POINT OF THE NOISE RUN
op
let noise_error = 1000 * (v(out) - v(vref))
echo "noise_out_vref_mv = $&noise_error"
let noise_error_abs = abs(noise_error)
if noise_error_abs > 30
  echo "error: out is more than 30 mV from vref at the point of the noise run"
  quit 1
end

* GAIN IN THE BAND
ac lin 10 0.5 5
let gdiff = mag(v(out) / (v(sens_a) - v(sens_b)))
wrdata gain_band.txt gdiff

rusage time
.endc
.end
