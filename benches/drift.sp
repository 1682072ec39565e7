* drift: calibration from power-up, then 0.5 s of hold, at +2 mV and -2 mV of offset
* Two readouts share the supply and the sequencer, so one transient serves both
* signs: xdut from benches/lib/readout_env.spice at +2 mV, xdut2 at -2 mV.
.include benches/lib/readout_env.spice
.include benches/lib/sequencer.spice
.include benches/lib/power_up.spice

* CLOCK STOP
* With interval 0 no pin of the readout moves after the hold edge (73.3 ms),
* yet every clock edge sets a time step, so clk stops 10 ms after it, in the
* low half of a period.
.param t_clk_stop=83.47m
.csparam clk_stop={t_clk_stop}

* gmin is a parameter so that a recorded run can repeat this at 1e-12
.param gmin_value=1e-15
.csparam gmin_run={gmin_value}

* SECOND READOUT
xdut2 vdd 0 iref2 vref2 sens_a2 sens_b2 out2 preset cal heron_readout
xsens_a2 sens_a2 temp_a2 0 tmos
xsens_b2 sens_b2 temp_b 0 tmos
xvref2 vref2 0 vref_src
xiref2 iref2 vdd 0 iref_src
cload2 out2 0 10p

* FORCED OFFSETS, in mV at array A
vtemp_a temp_a 0 dc 2
vtemp_a2 temp_a2 0 dc -2
vtemp_b temp_b 0 dc 0

* LEAKAGE MISMATCH
* A real pair of hold nodes does not leak alike. These sources add the stated
* mismatch to hold_p, on top of the leakage of the devices themselves. The
* NMOS switch junction on a hold node leaks to vss and the PMOS one from its
* well, so their sum cancels in the model and need not in silicon: the term
* must be the larger of 50 fA and 10% of the junctions' magnitudes, which the
* deck checks against the probes below.
.param leak_mismatch=50f
.csparam leak_applied={leak_mismatch}
ileak xdut.xzone.hold_p 0 dc {leak_mismatch}
ileak2 xdut2.xzone.hold_p 0 dc {leak_mismatch}

* JUNCTION PROBES
* Schematic copies of cal_hold in hold, with v_mid and both hold nodes
* following each readout's, so that each switch junction's current can be
* read at the held voltages. They draw nothing from the readouts.
.subckt hold_probe v_mid_dut hold_p_dut hold_n_dut preset cal vdd vss
emid v_mid vss v_mid_dut vss 1
ehold_p hold_p vss hold_p_dut vss 1
ehold_n hold_n vss hold_n_dut vss 1
ibias vdd ibias dc 0.25u
xhold v_mid v_mid preset cal hold_p hold_n ibias vdd vss cal_hold
.ends hold_probe
xprobe xdut.v_mid xdut.xzone.hold_p xdut.xzone.hold_n preset cal vdd 0 hold_probe
xprobe2 xdut2.v_mid xdut2.xzone.hold_p xdut2.xzone.hold_n preset cal vdd 0 hold_probe

.control
set num_threads=1
option gmin=$&gmin_run
save v(out) v(out2) v(cal) v(xdut.xzone.hold_p) v(xdut.xzone.hold_n) v(xdut2.xzone.hold_p) v(xdut2.xzone.hold_n)
foreach probe xprobe xprobe2
  foreach switch 29 32
    save @m.{$probe}.xhold.xm{$switch}n.msky130_fd_pr__nfet_01v8[ibs]
    save @m.{$probe}.xhold.xm{$switch}p.msky130_fd_pr__pfet_01v8[ibs]
  end
end
tran 200u 0.58 0 2m

meas tran t_cal_fall when v(cal)=0.9 fall=1
let clk_after = 1000 * (clk_stop - t_cal_fall)
echo "clk_stop_after_hold_ms = $&clk_after"
if clk_after < 10
  echo "error: clk stops less than 10 ms after the hold edge"
  quit 1
end
let t_start = t_cal_fall + 1m
let t_end = t_cal_fall + 501m
* output of each readout under the name of its instance
let xdut_out = v(out)
let xdut2_out = v(out2)
foreach dut xdut xdut2
  let out_v = {$dut}_out
  let hold_diff = v({$dut}.xzone.hold_p) - v({$dut}.xzone.hold_n)
  let hold_n = v({$dut}.xzone.hold_n)
  meas tran out_start find out_v at=t_start
  meas tran out_end find out_v at=t_end
  meas tran hold_start find hold_diff at=t_start
  meas tran hold_end find hold_diff at=t_end
  meas tran hold_n_start find hold_n at=t_start
  meas tran hold_n_end find hold_n at=t_end
  let drift = 1000 * abs(out_end - out_start)
  let hold_move = 1000 * (hold_end - hold_start)
  let leak_n = 20p * (hold_n_start - hold_n_end) / 0.5 * 1e15
  echo "drift_mv = $&drift"
  echo "hold_move_mv = $&hold_move"
  echo "leak_n_fa = $&leak_n"
end

* JUNCTION LEAKAGE at the start of the hold
* Magnitudes in fA: the NMOS junction leaks out of the hold node to vss and
* the PMOS one into it from the well. m29 switches hold_p and m32 hold_n.
let leak_bound = 50
foreach probe xprobe xprobe2
  let junction_sum = 0
  foreach switch 29 32
    let nmos = @m.{$probe}.xhold.xm{$switch}n.msky130_fd_pr__nfet_01v8[ibs]
    let pmos = @m.{$probe}.xhold.xm{$switch}p.msky130_fd_pr__pfet_01v8[ibs]
    meas tran nmos_start find nmos at=t_start
    meas tran pmos_start find pmos at=t_start
    let nmos_fa = 1e15 * abs(nmos_start)
    let pmos_fa = 1e15 * abs(pmos_start)
    echo "{$probe}_m{$switch}n_fa = $&nmos_fa"
    echo "{$probe}_m{$switch}p_fa = $&pmos_fa"
    let junction_sum = junction_sum + abs(nmos_fa) + abs(pmos_fa)
  end
  if 0.1 * junction_sum > leak_bound
    let leak_bound = 0.1 * junction_sum
  end
end
let leak_applied_fa = 1e15 * leak_applied
echo "leak_bound_fa = $&leak_bound"
echo "leak_mismatch_fa = $&leak_applied_fa"
if leak_applied_fa < leak_bound
  echo "error: the leakage mismatch term is below 10% of the hold junctions' sum"
  quit 1
end
rusage time
.endc
.end
