* held: the model in its held state, operating point, gain at 2 Hz and input noise
* The deck runs in a folder that holds model_params.spice, the .model line of
* heron_model, with the corner's kit models, temperature and vdd put in after
* the title (scripts/model_deck.tcl).
.include model_params.spice
.include benches/lib/tmos.spice
.include benches/lib/sources.spice

* READOUT MODEL, ARRAYS AND SOURCES
vsup vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
nreadout vdd 0 iref vref sens_a sens_b out preset cal heron_model tie=1
xsens_a sens_a temp_a 0 tmos
xsens_b sens_b temp_b 0 tmos
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
cload out 0 10p
vpreset preset 0 dc 0
vcal cal 0 dc 0
vtemp_a temp_a 0 dc 0 ac 1
vtemp_b temp_b 0 dc 0

.control
pre_osdi $ROOT/build/model/heron_readout.osdi
set num_threads=1

* HELD POINT
op
let held_error = 1000 * abs(v(out) - v(vref))
echo "model_held_error_mv = $&held_error"
if held_error > 30
  echo "error: out is more than 30 mV from vref in the held state"
  quit 1
end

* GAIN
ac lin 10 0.5 5
let gdiff = mag(v(out) / (v(sens_a) - v(sens_b)))
meas ac gain_band avg gdiff from=0.5 to=5
set gain_band = "$&gain_band"
ac lin 1 2 2
let gain_2hz = db(v(out) / (v(sens_a) - v(sens_b)))
echo "model_gain_2hz_db = $&gain_2hz"

* BANDWIDTH, -3 dB from the gain at 2 Hz
ac dec 20 0.5 10meg
let gband = mag(v(out) / (v(sens_a) - v(sens_b)))
meas ac gain_ref find gband at=2
let g3db = gain_ref / sqrt(2)
meas ac bw when gband=g3db fall=1
let bw_khz = bw / 1000
echo "model_bw_khz = $&bw_khz"

* PHASE AT 10 KHZ, where the subtractor pole adds about 15 degrees
let phase = 180 / pi * cph(v(out) / (v(sens_a) - v(sens_b)))
meas ac phase_10k find phase at=10k
echo "model_phase_10k_deg = $&phase_10k"

* INPUT NOISE
* The arrays make device noise of their own, which the readout figure leaves
* out, so only the model's two sources are referred to the input. ngspice 45
* does not return the model's total by its name, so it is summed here.
noise v(out) vtemp_a lin 46 0.5 5 1
let noise_out = sqrt(onoise_total_nreadout_white^2 + onoise_total_nreadout_flicker^2)
let noise = noise_out / $gain_band * 1e6
echo "model_noise_uv = $&noise"
.endc
.end
