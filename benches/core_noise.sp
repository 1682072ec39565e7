* core_noise: input-referred noise of the low-noise core alone, 0.5 to 5 Hz, from .noise
* The arrays are noiseless models in the specification, so their own device
* noise is taken out by the post script, as in the readout's noise bench.
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
* the next stage is a schematic load here, not a part of the core
.include build/cells/subtractor.spice
.include build/cells/sub_fb.spice
.csparam vdd_value={vdd}

* SUPPLY AND REFERENCE
vsup vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
xvref vref 0 vref_src

* ARRAYS
* 1 uA from array_bias plus the 125 nA pedestal of trim_gm at mid-scale
iarray_a vdd sens_a dc 1.125u
iarray_b vdd sens_b dc 1.125u
xsens_a sens_a temp_a 0 tmos
xsens_b sens_b temp_b 0 tmos
vtemp_a temp_a 0 dc 0 ac 1
vtemp_b temp_b 0 dc 0

* CORE
ibias_a vdd ib_a dc 1u
ibias_b vdd ib_b dc 1u
xcore sens_a sens_b out_a out_b ib_a ib_b vdd 0 lna_core

* NEXT STAGE
isub vdd ib_sub dc 0.5u
xsub_fb out_a out_b sub_n sub_p out vref 0 sub_fb
xsub sub_p sub_n out ib_sub vdd 0 subtractor
cload out 0 10p

.control
set num_threads=1
op
let out_v = v(out)
echo "out_v = $&out_v"

* OUTPUT NOISE OF THE CORE, TOTAL AND BY DEVICE
* the integrated plot is the current one after the analysis
noise v(out_a, out_b) vtemp_a lin 46 0.5 5 1
print all > noise_totals.txt

* CORE GAIN IN THE BAND
ac lin 10 0.5 5
let gdiff = mag((v(out_a) - v(out_b)) / (v(sens_a) - v(sens_b)))
wrdata gain_band.txt gdiff
rusage time
.endc
.end
