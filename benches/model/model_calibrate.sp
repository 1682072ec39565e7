* calibrate: the model from power-up at +2 mV and -2 mV of offset, then t_hold of hold
* The run folder holds model_params.spice, and the corner's kit models and
* standard cells come after the title (scripts/model_deck.tcl). Two models
* share the supply and the sequencer, so one transient serves both signs.
.include model_params.spice
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
.include benches/model/sequencer_direct.spice
.include benches/lib/power_up_supply.spice

.param t_hold=0.5
.csparam t_hold_run={t_hold}

* POWER-UP SEQUENCER, quiet and interval low
xsupply vsrc vdd 0 supply
xseq clk rst_n 0 0 0 0 preset cal ready vdd 0 seq_model
cready ready 0 1p

* READOUT MODELS AT +2 MV AND -2 MV
nreadout vdd 0 iref vref sens_a sens_b out preset cal heron_model
xsens_a sens_a temp_a 0 tmos
xsens_b sens_b temp_b 0 tmos
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
cload out 0 10p

nreadout2 vdd 0 iref2 vref2 sens_a2 sens_b2 out2 preset cal heron_model
xsens_a2 sens_a2 temp_a2 0 tmos
xsens_b2 sens_b2 temp_b 0 tmos
xvref2 vref2 0 vref_src
xiref2 iref2 vdd 0 iref_src
cload2 out2 0 10p

* FORCED OFFSETS, in mV at array A
vtemp_a temp_a 0 dc 2
vtemp_a2 temp_a2 0 dc -2
vtemp_b temp_b 0 dc 0

.control
pre_osdi $ROOT/build/model/heron_readout.osdi
set num_threads=1
save v(out) v(vref) v(out2) v(vref2) v(cal)
let t_run = 0.08 + t_hold_run
tran 200u $&t_run 0 1m

meas tran t_cal_fall when v(cal)=0.9 fall=1
let t_check = t_cal_fall + 1m
let t_end = t_check + t_hold_run
let out_a = v(out) - v(vref)
let out_b = v(out2) - v(vref2)
let failed = 0
* each model's signed move carries its offset in mV in its name
foreach offset 2 -2
  let plus = ($offset + 2) / 4
  let error = plus * out_a + (1 - plus) * out_b
  meas tran error_check find error at=t_check
  meas tran error_end find error at=t_end
  let cal_error = 1000 * abs(error_check)
  let move = 1000 * (error_end - error_check)
  let drift = abs(move)
  echo "model_cal_error_mv = $&cal_error"
  echo "model_drift_mv = $&drift"
  echo "model_hold_move_mv_$offset = $&move"
  if cal_error > 30
    let failed = 1
  end
end
rusage time
if failed
  echo "error: a model is more than 30 mV from vref after calibration"
  quit 1
end
.endc
.end
