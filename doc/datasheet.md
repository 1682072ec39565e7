# Heron readout datasheet

Heron reads two thermal-transistor (TMOS) arrays of a passive-infrared intruder sensor in SKY130. Each array is biased with 1 uA from a cascoded mirror, and an instrumentation amplifier takes the difference of the two array nodes to an output 1000 times larger (60 dB over 0.5 to 5 Hz), centred on vref. A calibration loop trims the bias current of array A around a mid-scale pedestal until out sits on vref, then opens its switches and holds the correction on two 20 pF MIM capacitors. Either sign of offset is cancelled, and the chopped or moving infrared signal is read from a centred output. A sequencer in SystemVerilog runs the power-up calibration and repeats a short calibration at a pin-set interval whenever the motion logic reports a quiet scene.

The structure follows "CMOS-SOI-MEMS Uncooled Infrared Security Sensor With Integrated Readout" (IEEE Journal of the Electron Devices Society, 2016), Sections III and IV. We budget it for a 1.62 to 1.98 V supply, -20 to 70 C and on-chip hold capacitors.

## Block diagram

```
 iref ─► bias_ref ─► vbp, vbc ─► zone_bias ─► bias currents of the zone
            └──────► v_mid, cal_ota's leg (on while cal is high)

          array_bias            lna_core: lna A, lna B, lna_fb (R1a R2 R1b)
 sens_a ──┬─(1 uA)──► lna A ─► out_a ─┐
 (TMOS A) │                           ├─► subtractor + sub_fb ─► out (1000 x, centred on vref)
 sens_b ──┼─(1 uA)──► lna B ─► out_b ─┘                     │
 (TMOS B) │                                                 │
          │  fix_a = I_ped + G_T·(hold_p - hold_n)          │
          ├◄─ trim_gm ◄─ hold_p, hold_n ◄─ cal_hold ◄─ drive ◄─ cal_ota ◄─ out, vref
          │  fix_b = I_ped                  ▲ preset, cal
          │                                 │
 clk, rst_n, quiet, interval[2:0] ─► heron_seq ─► preset, cal, ready
```

- The two low-noise op-amps (lna) have large PMOS input pairs, each in its own n-well tied to its tail, a gain stage and a follower. They share R2 of the res_high_po string lna_fb, so the first stage gains 1 + 2·R1/R2 = 50 differentially and passes the common mode at unity. Both amplifiers and the string are one drawn cell, lna_core.
- The subtractor is a two-stage Miller op-amp with sub_fb setting 20 around vref.
- cal_ota (gain near 3) compares out with vref, and cal_hold, a class-AB stage with divided output currents, integrates onto the hold pair. trim_gm, a degenerated NMOS pair, turns hold_p - hold_n into the trim current of array A, and array B takes the matched pedestal from half of each pair branch.
- bias_ref takes iref into a diode and a cascoded PMOS master mirror, whose gate lines vbp and vbc it passes on, and makes v_mid and cal_ota's bias. zone_bias mirrors the zone's legs (the two LNAs, the subtractor, cal_hold, trim_gm and array_bias) from vbp and vbc, so no block is self-biased.
- The readout is one zone beside a shared core. The zone (heron_zone) holds array_bias, zone_bias, lna_core, the subtractor with sub_fb, and cal_core (cal_hold with both hold capacitors, and trim_gm). The shared core (shared_core) holds bias_ref and cal_ota, whose leg is cut by a kit switch while cal is low, so cal_ota draws nothing in hold. A four-zone sensor will share this core between its zones.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | bias reference, 1 uA into the pin |
| vref | input | output reference, 0.9 V |
| sens_a, sens_b | bias out, sense in | array nodes; each array is fed 1 uA plus its trim or pedestal current (about 125 nA) |
| out | output | 1000 x (sens_a - sens_b) around vref, for loads up to 10 pF |
| preset | input | high: both hold nodes are tied to v_mid |
| cal | input | high: the calibration loop drives hold_p; low with preset low: hold |

heron_seq (rtl/heron_seq.sv) drives preset and cal through sky130_fd_sc_hd__buf_2 cells.

| port | direction | function |
|---|---|---|
| clk | input | 4.096 kHz, the chip's 32.768 kHz clock divided by eight |
| rst_n | input | active-low reset, released on clk |
| quiet | input | high while the motion logic sees no input; asynchronous, synchronised inside |
| interval[2:0] | input | recalibration interval, 0.5·n s for n = 1 to 7, 0 turns recalibration off; asynchronous, taken after two equal samples |
| preset, cal | output | to the readout |
| ready | output | high in hold, low during every calibration and once a recalibration is one interval overdue |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| supply ripple on vdd while cal is high | | | 5 | mV peak |
| temperature | -20 | 27 | 70 | C |
| vref, through 2 kOhm | | 0.9 | | V |
| iref, 50 MOhm to vdd | | 1 | | uA |
| array current, each | | 1.125 | | uA |
| load on out | | | 10 | pF |
| clk | | 4.096 | | kHz |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, res and cap high) and fast_hot (ff, 1.98 V, 70 C, res and cap low). The benches feed every signal, clock and supply through a real source impedance, and the supply has 2 Ohm, 2 nH and 100 pF of decoupling.

## Operation

After rst_n rises the sequencer holds preset for 32 cycles (7.8 ms), which ties both hold nodes to v_mid, so the trim sits at mid-scale. It then holds cal for 256 cycles (62.5 ms) while the loop drives out onto vref, and opens the switches 70.3 ms after reset release. ready then goes high. Supply ripple present at the hold edge is stored in the correction, because the loop follows it while cal is high, so the rejection in hold does not cover it.

| state | length | preset | cal | ready |
|---|---|---|---|---|
| PRESET, after rst_n rises | 32 cycles, 7.8 ms | 1 | 0 | 0 |
| CAL | 256 cycles, 62.5 ms | 0 | 1 | 0 |
| HOLD | until the next recalibration | 0 | 0 | 1 |
| CAL, recalibration | 48 cycles, 11.7 ms | 0 | 1 | 0 |
| CAL, overdue recalibration | 256 cycles, 62.5 ms | 0 | 1 | 0 |

With interval = n, a recalibration falls due 0.5·n s after the last hold edge. It starts only while quiet is high, and is otherwise retried every 0.25 s, because a calibration stores whatever input is present. The short recalibration CAL starts from the held correction, removes only the drift, and stores at most about 12% of an input that arrives during it. If quiet falls within 0.5 s after a recalibration's hold edge, that recalibration is repeated once quiet returns. A change of interval restarts the count, a pending request keeps waiting, and code 0 drops it. Once a recalibration is one interval overdue, ready falls and stays low until one has run, so a blind output is never flagged as ready. A recalibration that starts while ready is low runs the full 256-cycle CAL, because the drift that made it overdue can leave the hold pair far from its point, and ready rises at its hold edge.

## Electrical characteristics

Each row is judged by `signoff run` on signoff/heron.toml and signoff/lna_core.toml at the corners named in Operating conditions. Where a row has mismatch samples, min and max are over 20 fixed seeds at each corner it names. The view is the netlist that the row's bench simulated. "both extracted" means that lna_core and cal_core are the drawn layouts, extracted by Magic with wiring capacitance, and the other blocks are schematics with estimated wire loads. The loop benches need a break in the loop, so they run the lna and lna_fb schematics. The model rows compare the Verilog-A model, parameterised at the corner, with the transistor readout. Noise is an estimate from .noise, since ngspice's devices are silent in transient and it has no periodic noise analysis. The cal_error rows come from noiseless transients, so the noise present at the hold edge adds to them.

<!-- characteristics begin -->
| Row | Limit | Unit | Min | Typ | Max | Over | View |
|---|---|---|---|---|---|---|---|
| function_typical | at least 59, at most 61 | dB | 59.92 | 59.92 | 59.92 | tt | both extracted |
| function | at least 59, at most 61 | dB | 59.86 | 59.92 | 59.93 | tt, slow_cold, fast_hot | both extracted |
| gain | at least 59, at most 61 | dB | 59.86 | 59.91 | 59.92 | tt, slow_cold, fast_hot | both extracted |
| noise | at most 3 | uV | 0.7823 | 0.8526 | 0.9305 | tt, slow_cold, fast_hot | both extracted |
| noise_stretch | at most 1.5, stretch | uV | 0.8526 | 0.8526 | 0.8526 | tt | both extracted |
| psrr | at least 60 | dB | 116.9 | 117.8 | 117.8 | tt, slow_cold, fast_hot | both extracted |
| psrr_mismatch | at least 60 | dB | 70.25 |  | 127.9 | tt, slow_cold, fast_hot; 20 seeds each | both extracted |
| psrr_1meg_stretch | at least 40, stretch | dB | 18.33 | 19.4 | 19.4 | tt, slow_cold, fast_hot | both extracted |
| cal_error | at most 30 | mV | 0.2083 | 0.2225 | 0.2449 | tt, slow_cold, fast_hot | both extracted |
| cal_error_mismatch | at most 30 | mV | 0.0199 |  | 5.413 | tt, slow_cold, fast_hot; 20 seeds each | both extracted |
| offset_precal | stretch | uV |  | 411.2 |  | tt; sigma of 20 seeds | both extracted |
| hold_time | at most 150 | ms | 70.28 | 70.28 | 70.28 | tt, slow_cold, fast_hot | both extracted |
| drift | at most 60 | mV | 18.09 |  | 18.96 | fast_hot | both extracted |
| supply_current | at most 40 | uA | 19.13 | 19.13 | 19.13 | tt | both extracted |
| lna_stability | at least 45 | deg | 51.65 | 89.61 | 89.91 | tt, slow_cold, fast_hot | schematic |
| subtractor_stability | at least 45 | deg | 77.11 | 78.25 | 79.19 | tt, slow_cold, fast_hot | schematic |
| cal_loop_stability | at least 45 | deg | 64.59 | 66.77 | 68.94 | tt, slow_cold, fast_hot | schematic |
| model_agreement | at most 0.3 | dB | 0.002445 | 0.002692 | 0.0055 | tt, slow_cold, fast_hot | model, both extracted |
| model_gain | at least 59, at most 61 | dB | 59.86 | 59.91 | 59.92 | tt, slow_cold, fast_hot | model, both extracted |
| sequencer_bench | at most 0 |  | 0 | 0 | 0 | tt | RTL |
| sequencer_reset | at most 0 |  | 0 | 0 | 0 | tt | RTL |
| flow_violations | at most 0 |  | 0 | 0 | 0 | tt | routed block |
| flow_slack_slow | at least 0 | ns | 0.6278 | 0.6278 | 0.6278 | tt | routed block |
| flow_slack_fast | at least 0 | ns | 0.1571 | 0.1571 | 0.1571 | tt | routed block |
| core_noise | at most 3 | uV | 0.5575 | 0.6075 | 0.6674 | tt, slow_cold, fast_hot | extracted |

Generated by scripts/datasheet_table.tcl from the CI run of commit df011a9 (.ci/run in a fresh clone with an empty HOME, 2026-12-24, 1413 s on 8 cores).
<!-- characteristics end -->

The supply current is drawn from vdd without the arrays' currents and the reference pins. cal_ota's leg is cut while cal is low, so the readout draws about 1.1 uA less in hold than in CAL. The calibrate bench prints both (CI run of commit df011a9):

| corner | in hold, uA | in CAL, uA |
|---|---|---|
| tt | 19.13 | 20.26 |
| slow_cold | 18.29 | 19.36 |
| fast_hot | 19.69 | 20.91 |

## Error budget

The budget is recorded by `make budget` (doc/runs/noise_budget.txt, offset_budget.txt and psrr_budget.txt, at commits 0b496f4 and c1eae3b with the work of this revision not yet committed); doc/runs/budget.md holds every table that scripts/budget.tcl makes from them, seed by seed. The variants of the top cell that the budget benches use give each block a supply source and a mismatch switch of its own. A drawn core is one block there, simulated from its extraction as the signed-off benches simulate it.

### Noise

Input-referred noise from 0.5 to 5 Hz, uVrms, by block, from the per-device .noise totals of the noise bench in the held state. The arrays' own noise is taken out, because the arrays are noiseless models in the specification.

| block | tt | slow_cold | fast_hot |
|---|---|---|---|
| lna_core | 0.605 | 0.561 | 0.660 |
| array_bias | 0.565 | 0.509 | 0.617 |
| cal_core (trim_gm) | 0.179 | 0.172 | 0.188 |
| subtractor | 0.094 | 0.086 | 0.100 |
| zone_bias | 0.027 | 0.025 | 0.056 |
| sub_fb | 0.003 | 0.002 | 0.003 |
| bias_ref, cal_ota and its leg switch | 0.000 | 0.000 | 0.000 |
| total | 0.853 | 0.782 | 0.930 |

Flicker noise dominates, and the core and the two array sources carry nearly all of the power. cal_ota and cal_hold are off the signal path in the held state, and bias_ref reaches the signal only through the cascoded legs of zone_bias.

### Offset before calibration

Input-referred sigma in uV over 20 seeds, with mismatch on one block at a time. The offset is read at out at the end of PRESET and divided by the held DC gain measured on the same seed, so the subtractor and sub_fb are measured too. The share is cov(block, every block) / var(every block), and the shares add up to one.

| block | tt | share | slow_cold | fast_hot |
|---|---|---|---|---|
| lna_core | 437 | 0.85 | 435 | 439 |
| cal_core (trim_gm) | 183 | 0.01 | 186 | 184 |
| array_bias | 147 | 0.08 | 143 | 152 |
| bench arrays | 45 | 0.06 | 45 | 45 |
| subtractor | 27 | 0.00 | 27 | 27 |
| zone_bias | 11 | 0.00 | 11 | 22 |
| sub_fb | 2 | 0.00 | 2 | 3 |
| bias_ref, cal_ota and its leg switch | 0 | 0.00 | 0 | 0 |
| power sum of the blocks | 499 | | 497 | 503 |
| every block at once | 409 | | 407 | 420 |

Seed by seed, the blocks' parts add up to the all-blocks offset within about 6 uV. The power sum is 22% above the all-blocks sigma only because, over 20 seeds, cal_core's part happens to run against lna_core's, which its share of 0.01 shows. The previous budget opened cal_core into its three schematic leaves, and with the extraction in their place the same seeds draw other samples, so every block's figure moved (lna_core from 401 to 437 uV at tt). The trim range at full steering is +3.93 and -4.14 mV at slow_cold, the narrowest corner (doc/runs/trim_range_slow_cold.txt), 8 sigma of the largest spread. cal_ota's offset appears 1:1 at out after calibration and sets the spread of cal_error_mismatch.

### Supply rejection

The budget simulates lna_core and cal_core from their extraction, as the psrr bench does, and `make budget` fails unless its all-blocks rejection at 1 kHz meets the psrr bench's within 1 dB at every corner and seed. Both give 117.8 dB at tt and slow_cold and 116.9 dB at fast_hot, and they agree within 0.01 dB at each of the 20 seeds.

Ripple at out in mV per V at the vdd pin, with ripple on one supply path at a time, as phasors referred to the vdd pin. The share is each path's part along the whole supply's phasor, and the paths add up to the whole within 0.2%, which budget.tcl checks. bias_ref and zone_bias are given together, because the legs take their gate lines from the master mirror, so ripple on only one of the two supplies gives large parts of opposite sign (10 to 16 mV/V at 1 kHz, about 150 mV/V at 1 MHz).

| supply of, 1 kHz | tt | share | slow_cold | share | fast_hot | share |
|---|---|---|---|---|---|---|
| cal_core | 1.01 | +0.82 | 0.93 | +0.77 | 1.07 | +0.80 |
| subtractor | 0.21 | +0.12 | 0.13 | +0.09 | 0.28 | +0.14 |
| bias_ref and zone_bias | 0.08 | +0.05 | 0.21 | +0.12 | 0.11 | +0.05 |
| array_bias | 0.14 | -0.00 | 0.25 | +0.02 | 0.17 | -0.00 |
| iref source | 0.02 | +0.01 | 0.02 | +0.01 | 0.03 | +0.02 |
| whole supply | 1.22 | | 1.22 | | 1.34 | |

Without mismatch, cal_core's own supply carries about 80% of the ripple at every corner, near 70 degrees from the vdd pin. With both cores on their schematics the psrr bench gives 105.0 dB at slow_cold instead. The calibrated trim pair then steers -3.5 mV rather than +0.14 mV, so the ripple that the bias lines carry into trim_gm's tails splits unequally between fix_a and fix_b.

| supply of, 1 MHz | tt | share | slow_cold | share | fast_hot | share |
|---|---|---|---|---|---|---|
| bias_ref and zone_bias | 4.56 | +0.70 | 6.23 | +0.74 | 4.35 | +0.71 |
| subtractor | 1.55 | +0.24 | 1.85 | +0.22 | 1.41 | +0.23 |
| cal_ota | 0.37 | +0.04 | 0.36 | +0.03 | 0.39 | +0.04 |
| lna_core | 0.12 | +0.02 | 0.14 | +0.02 | 0.12 | +0.02 |
| whole supply | 6.50 | | 8.47 | | 6.15 | |

At 1 MHz the bias lines carry about 70% of the ripple (18.7 dB input-referred at slow_cold) and the subtractor about 23%, so a filtered local supply for bias_ref and zone_bias is the first candidate for the 1 MHz stretch row.

With mismatch, the rejection falls to 70.2 dB at worst (slow_cold, seed 12). With one block's mismatch at a time, lna_core's alone gives 69.2 dB at that seed and array_bias's 89.5 dB. The ripple then enters through the bias currents of array_bias and of the bias lines, and the LNA pair mismatch turns it into a difference between the two channels.

## Recalibration interval

The hold pair leaks, so out drifts between calibrations. The drift bench calibrates at +2 and -2 mV of offset and adds a stated 50 fA of leakage mismatch on hold_p, and the longest safe interval follows from its figure.

| process, supply | temperature, C | drift over 0.5 s, mV | rate, mV/s | room to the nearer rail less 60 mV, mV | longest safe interval, s |
|---|---|---|---|---|---|
| ss, 1.62 V | -20 | 12.7 | 25.5 | 614 | 12.0 |
| ff, 1.98 V | -20 | 16.1 | 32.3 | 781 | 12.1 |
| tt, 1.8 V | 27 | 16.3 | 32.6 | 776 | 11.9 |
| ff, 1.98 V | 27 | 18.4 | 36.9 | 781 | 10.6 |
| ff, 1.98 V | 70 | 20.4 | 40.8 | 781 | 9.6 |

The drift is the larger of the two signs of offset. The rows at -20 C and 27 C are recorded runs of the drift bench (doc/runs/drift_slow_cold.txt, drift_fast_cold.txt, drift_tt.txt and drift_fast_room.txt, commit 803a969), and the row at 70 C is the drift row of the CI run named under Electrical characteristics. The room is the distance from vref to the nearer end of the output swing that the model bench measures on the subtractor at the corner (fast_hot's for every ff row), less the 60 mV of the largest input. A recalibration can be deferred by one interval before ready falls, so out must stay in range for two intervals, and the longest safe interval is the room over twice the rate.

Most of the drift comes from the stated 50 fA of leakage mismatch, which moves the hold pair by 2.5 mV/s whatever the temperature. The devices' own leakage adds to it as the temperature rises. Every interval code, up to 3.5 s at code 7, therefore has a margin of at least 2.7 at every temperature in the range. At the specification's drift limit (60 mV in 0.5 s) the safe interval would shrink to about 3.2 s at the fast corner.

## Model

model/heron_readout.va is a Verilog-A model of the top cell for long records, compiled by OpenVAF. It sources each array's current, I_A = i_bias + i_ped + i_ped·x/(1 + x^4)^(1/4) with x = g_t·vd/i_ped, and I_B = i_bias + i_ped, senses the array nodes, and gives out = vref + a1·a2·(v(sens_a) - v(sens_b) + vos) through the two stage poles, clipped at the measured output swing. In CAL, c_h·dvd/dt = -I_cal with I_cal = i_cal·tanh(g_cal·(out - vref)/i_cal), so the integrator pulls the hold pair down when out is high, and i_cal is the measured slew limit of each direction. In hold, c_h·dvd/dt = i_leak + g_leak·vd, with i_leak and g_leak signed as the current into hold_p less that into hold_n. The sources that hold the pair in the fit measure what the devices draw out, so the fit takes the negated currents. Input noise follows the measured density, en_white² + en_flicker²/f.

The model bench (scripts/model_bench.tcl) takes every parameter from transistor simulations of the blocks at its corner: the gain and pole of the two LNAs with lna_fb and of the subtractor with sub_fb, the trim steering from a trim_gm sweep, the charging current of cal_ota and cal_hold against out - vref, the hold node capacitance, the noise density of the held readout, and the leakage from the currents into sources that hold the pair at its +2 and -2 mV calibrated points, with the stated 50 fA added. It then compares the model's held gain at 2 Hz and its -3 dB frequency with the transistor readout's, calibrates the model from power-up at +2 and -2 mV with heron_seq in d_cosim, and runs the hand-step record below on the parameters it has just fitted.

| parameter | meaning | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| a1 | LNA pair gain | 49.88 | 49.89 | 49.78 |
| f1, kHz | LNA pair pole | 3.21 | 3.24 | 3.18 |
| a2 | subtractor gain | 19.84 | 19.87 | 19.76 |
| f2, kHz | subtractor pole | 36.3 | 34.1 | 38.9 |
| vos, uV | input offset of the chain and trim at mid-scale | -2.3 | 41.7 | -48.0 |
| out_low, out_high, V | output swing | 0.031, 1.736 | 0.024, 1.574 | 0.059, 1.887 |
| i_bias, nA | array bias | 1000 | 925 | 1051 |
| i_ped, nA | pedestal, also the full steer | 128.5 | 121.0 | 133.0 |
| g_t, nS | trim transconductance | 371 | 352 | 396 |
| c_h, pF | hold node capacitance | 20.1 | 22.5 | 17.8 |
| g_cal, nS | charging current into C_H per volt of out - vref | 1.64 | 1.87 | 1.43 |
| i_cal_up, i_cal_down, nA | slew limits | 0.94, 0.47 | 0.91, 0.48 | 0.96, 0.44 |
| g_preset, uS | preset switch | 8.1 | 1.0 | 51.4 |
| i_leak, fA | differential leakage at vd = 0, with the stated 50 fA (earlier sign) | -50.0 | -50.0 | -50.7 |
| g_leak, fS | its slope with vd (earlier sign) | 2.2 | 2.0 | 9.3 |
| en_white, nV/sqrt(Hz) | input noise, white | 96.1 | 93.8 | 90.4 |
| en_flicker, nV/sqrt(Hz) | input noise at 1 Hz, flicker | 545 | 499 | 599 |
| i_supply, uA | supply current without arrays and reference | 20.2 | 19.3 | 20.8 |

The parameters in the table are those of the CI run of commit 18a37cd, before the leakage sign was corrected; the model bench prints the current ones at each corner. The model agrees with the transistors' held gain at 2 Hz to within 0.006 dB at the three corners (model_agreement), its -3 dB frequency is 3.7 to 3.9% above the transistor held readout's (model_bandwidth, at most 10%), and its phase at 10 kHz, where the subtractor pole adds its part, is 1.8 to 3.4 degrees off (model_phase, at most 5 degrees). The bench also holds the transistor readout for 0.5 s from its tied calibrated points at +2 and -2 mV and compares the signed move of out with the model's over the same hold (model_hold_move, within 25% of the transistors' move or 3 mV, whichever is larger):

| corner | transistors, +2 / -2 mV | model, +2 / -2 mV | largest miss, % of the allowance |
|---|---|---|---|
| tt | -14.4 / -15.3 mV | -15.1 / -16.4 mV | 27.7 |
| slow_cold | -11.1 / -12.1 mV | -11.4 / -12.6 mV | 16.8 |
| fast_hot | -19.0 / -18.1 mV | -20.2 / -19.7 mV | 35.5 |

These are the figures of the CI run of commit df011a9. With the fit's leakage sign reverted (a planted fault), the model moves the other way and the row fails at 836%. Its calibration leaves out within 0.05 mV of vref, since it has no charge injection, so its cal_error is no estimate of the transistors'. The model's input noise from 0.5 to 5 Hz equals the noise row within 0.1%. That follows from the fit, which takes the densities from the same band, so it is no independent check.

The long records run the model at fast_hot with heron_seq in d_cosim for a minute at interval 7 and at interval 1, with the chopper and hand motion, and quiet from the bench (`make records`, doc/runs/model_record_*.txt). Every record checks that out never reaches a rail, that every recalibration starts while quiet is high, and that ready falls once a recalibration is one interval overdue.

| record | length, s | interval code | recalibrations | largest \|out - vref\| 1 to 20 ms after a hold edge, mV | failed checks | CPU, s |
|---|---|---|---|---|---|---|
| chop and hand motion | 60 | 7 | 17 | 0.91 | 0 | 2153 |
| chop and hand motion | 60 | 1 | 95 | 1.52 | 0 | 2143 |
| a hand step as a recalibration starts | 2.5 | 1 | 4 | 0.86 | 0 | 91 |
| 20 s of hand motion | 26 | 7 | 2 | 0.87 | 0 | 790 |
| 120 s of hand motion | 126 | 7 | 2 | 0.82 | 0 | 1160 |

The records ran at commit 88861ae on the parameters that the model bench measured at fast_hot (doc/runs/model_record_*.txt). Between recalibrations out drifts at about 41 mV/s, so at interval 7 it is about 150 mV from vref when the next recalibration starts, and about 290 mV after the first 6 s, during which the chop keeps quiet low. It never comes within 50 mV of the output swing while ready is high. With a hand step arriving as a recalibration starts (1.085 s), the short CAL stores part of it, quiet falls inside the 0.5 s window, and the recalibration is repeated at 1.786 s, once quiet has returned, after which out is within 0.86 mV of vref. With 20 s of motion at interval 7, ready falls at 7.07 s, two intervals after the hold edge, and rises again only after the recalibration at 22.07 s. out reaches the swing limit from 18.5 s with ready low, as intended. With 120 s of motion at interval 7 (commit a6d2ad5's sequencer, doc/runs/model_record_motion_120s.txt), out sits on a rail with ready low from 18.9 s. The recalibration that starts at 122.07 s is overdue, so it runs the full 256 cycles, ready rises at its hold edge with out within 0.82 mV of vref, and the next recalibration is short again (48 cycles).

The hand-step record also runs in CI inside the model bench at each corner, on that corner's fitted parameters, and a failed check or a recalibration that is not repeated fails the bench. Its model decks drive preset and cal straight from the bridge, without the buf_2 cells, which brought the record from 91 to 28 s of CPU at fast_hot (doc/runs/model_record_cost_fast_hot.txt). The table's CPU figures are with the buf_2 cells. The plot below is drawn by scripts/plot_record.tcl from the interval 7 record.

## Curves

Gain, noise, rejection and calibration come from `make datasheet-plots` at commit 8d12589 (signoff sim of gain, noise, psrr and calibrate at the three corners on the extracted core), the record from `make records`, and the layout from `make layout-png`.

![held gain against frequency](img/gain_frequency.png)

![input-referred noise density](img/noise_density.png)

![supply rejection against frequency](img/psrr_frequency.png)

![calibration from power-up](img/calibration.png)

![long model record at fast_hot](img/model_record_fast_hot.png)

![lna_core layout](img/lna_core_layout.png)
