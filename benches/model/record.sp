* record: the model with heron_seq over a long record of chopping, hand motion and recalibration
* The run folder holds model_params.spice and record_stimulus.spice, which
* sets t_stop and drives power_a (pixel power of array A, in kelvin of settled
* rise) and quiet_src (quiet from the motion logic); scripts/model_records.tcl
* writes both, and the corner's kit models and standard cells come after the
* title.
.include model_params.spice
.include record_stimulus.spice
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
.include benches/model/sequencer_direct.spice

.param interval=7
.csparam t_stop_run={t_stop}

* POWER-UP AND CLOCK, as in the power-up benches; quiet passes 50 Ohm and
* 0.2 pF before the logic bridges as clock and reset do
.include benches/lib/power_up_supply.spice
xsupply vsrc vdd 0 supply

* QUIET AND INTERVAL CODE
rquiet quiet_src quiet 50 noisy=0
cquiet quiet 0 0.2p
vint2 int2 0 dc {vdd*floor(interval/4)}
vint1 int1 0 dc {vdd*(floor(interval/2)-2*floor(interval/4))}
vint0 int0 0 dc {vdd*(interval-2*floor(interval/2))}
xseq clk rst_n quiet int2 int1 int0 preset cal ready vdd 0 seq_model
cready ready 0 1p

* READOUT MODEL, PIXEL AND ARRAYS
nreadout vdd 0 iref vref sens_a sens_b out preset cal heron_model
xpixel_a power_a temp_a 0 pixel
xsens_a sens_a temp_a 0 tmos
xsens_b sens_b temp_b 0 tmos
vtemp_b temp_b 0 dc 0
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
cload out 0 10p

.control
pre_osdi $ROOT/build/model/heron_readout.osdi
set num_threads=1
option interp
save v(out) v(vref) v(cal) v(preset) v(ready) v(quiet) v(temp_a)
tran 500u $&t_stop_run 0 1m
wrdata record_wave.txt v(out) v(vref) v(cal) v(preset) v(ready) v(quiet) v(temp_a)
rusage time
.endc
.end
