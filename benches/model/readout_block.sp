* readout_block: held gain at 2 Hz, noise density and hold leakage of the transistor readout, for the model
* The hold nodes are tied as in the gain and noise benches. For the leakage,
* each tie is a source at the calibrated point through 1 GOhm, and its current
* in the held state is what the hold node would lose.
.include benches/lib/readout_env.spice
.include benches/lib/held.spice
chold_p tie_p xdut.xzone.hold_p 1e-18
chold_n tie_n xdut.xzone.hold_n 1e-18
.csparam vdd_value={vdd}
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
let supply = -i(vsup) - i(v.xsens_a.vamm) - i(v.xsens_b.vamm)
echo "held_error_mv = $&held_error"
echo "readout_supply = $&supply"
if held_error > 30
  echo "error: out is more than 30 mV from vref in the held state"
  quit 1
end

* HELD GAIN
ac lin 1 2 2
let gdiff = mag(v(out) / (v(sens_a) - v(sens_b)))
let gain_2hz = gdiff
echo "readout_gain_2hz = $&gain_2hz"

* HELD BANDWIDTH, -3 dB from the gain at 2 Hz
ac dec 20 0.5 10meg
let gband = mag(v(out) / (v(sens_a) - v(sens_b)))
meas ac gain_ref find gband at=2
let g3db = gain_ref / sqrt(2)
meas ac bw when gband=g3db fall=1
let bw_khz = bw / 1000
echo "readout_bw_khz = $&bw_khz"

* PHASE AT 10 KHZ, where the subtractor pole adds about 15 degrees
let phase = 180 / pi * cph(v(out) / (v(sens_a) - v(sens_b)))
meas ac phase_10k find phase at=10k
echo "readout_phase_10k_deg = $&phase_10k"

* NOISE DENSITY, TOTAL AND BY DEVICE
* as in the noise bench: cal high with each hold node held in the band by 1 F
alter chold_p capacitance = 1
alter chold_n capacitance = 1
alter vcal dc = $&vdd_value
alter rtie_p resistance = 1e18
alter rtie_n resistance = 1e18
noise v(out) vtemp_a dec 10 0.5 5 1
* the spectra are in the plot before the integrated one
setplot previous
let array_a = "onoise.m.xsens_a.xm1.msky130_fd_pr__nfet_01v8"
let array_b = "onoise.m.xsens_b.xm1.msky130_fd_pr__nfet_01v8"
wrdata noise_density.txt onoise_spectrum array_a array_b
alter chold_p capacitance = 1e-18
alter chold_n capacitance = 1e-18

* LEAKAGE AT THE CALIBRATED POINTS OF +2 AND -2 MV
foreach offset 2 -2
  alter vtemp_a dc = $offset
  alter vcal dc = $&vdd_value
  alter rtie_p resistance = 1e18
  alter rtie_n resistance = 1e18
  op
  let hold_p = v(xdut.xzone.hold_p)
  let hold_n = v(xdut.xzone.hold_n)
  let hdiff = v(xdut.xzone.hold_p) - v(xdut.xzone.hold_n)
  set hold_diff = "$&hdiff"
  alter vtie_p dc = $&hold_p
  alter vtie_n dc = $&hold_n
  alter rtie_p resistance = 1e9
  alter rtie_n resistance = 1e9
  alter vcal dc = 0
  op
  let held_error = 1000 * abs(v(out) - v(vref))
  if held_error > 30
    echo "error: out is more than 30 mV from vref in the held state at $offset mV"
    quit 1
  end
  * current that each source gives its hold node, i.e. the node's leakage
  let leak_p = -i(vtie_p)
  let leak_n = -i(vtie_n)
  echo "leak_hold_diff_$offset = $hold_diff"
  echo "leak_p_$offset = $&leak_p"
  echo "leak_n_$offset = $&leak_n"
end
.endc
.end
