# Heron readout

Heron is a transistor-level readout IP in SKY130 for a battery-powered passive-infrared intruder sensor. Two thermal-transistor (TMOS) arrays are biased by cascoded mirrors, and an instrumentation amplifier takes their difference to the output 1000 times larger (60 dB over 0.5 to 5 Hz), centred on vref. A calibration loop trims the bias current of array A around a mid-scale pedestal until the output sits on vref, then opens its switches and holds the correction on MIM capacitors, so either sign of offset is cancelled and the chopped or moving infrared signal is read from a centred output. The structure follows "CMOS-SOI-MEMS Uncooled Infrared Security Sensor With Integrated Readout" (IEEE Journal of the Electron Devices Society, 2016), Sections III and IV, budgeted for a 1.62 to 1.98 V supply, -20 to 70 C and on-chip hold capacitors.

```
 iref ─► bias_gen ─► bias currents to every block, v_mid

          array_bias            lna_fb (R1a R2 R1b)
 sens_a ──┬─(1 uA)──► lna A ─► out_a ─┐
 (TMOS A) │                           ├─► subtractor + sub_fb ─► out (1000 x, centred on vref)
 sens_b ──┼─(1 uA)──► lna B ─► out_b ─┘                     │
 (TMOS B) │                                                 │
          │  fix_a = I_ped + G_T·(hold_p - hold_n)          │
          ├◄─ trim_gm ◄─ hold_p, hold_n ◄─ cal_hold ◄─ cal_ota ◄─ out, vref
          │  fix_b = matched I_ped          ▲ preset, cal
          │                                 │
 clk, rst_n ─► heron_seq ─► preset, cal, ready
```

## Results

Every figure below is from the CI run of `signoff run signoff/heron.toml` on commit c1037ed (2026-12-22), on the schematics with estimated wire loads: no layout is drawn yet. "Worst" is the worst value over the corners the row names (tt; slow_cold: ss, 1.62 V, -20 C, res and cap high; fast_hot: ff, 1.98 V, 70 C, res and cap low) and, where the row has them, over 20 fixed-seed mismatch samples at each of those corners.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_typical: held chopped gain from power-up | 59 to 61 dB | 59.91 dB | tt | met |
| function: the same at every corner | 59 to 61 dB | 59.85 dB | fast_hot | met |
| gain: differential gain, 0.5 to 5 Hz | 59 to 61 dB | 59.85 dB | fast_hot | met |
| noise: input-referred, 0.5 to 5 Hz, from .noise | at most 3 uV | 2.27 uV | fast_hot | met |
| noise_stretch | at most 1.5 uV | 2.08 uV | tt | missed, stretch (printed, gates nothing) |
| psrr: input-referred at 1 kHz | at least 60 dB | 77.1 dB | slow_cold | met |
| psrr_mismatch | at least 60 dB | 67.5 dB | slow_cold, seed 16 | met |
| psrr_1meg_stretch | at least 40 dB | 18.1 dB | fast_hot | missed, stretch (printed, gates nothing) |
| cal_error: out from vref after the switches open | at most 30 mV | 0.29 mV | slow_cold | met |
| cal_error_mismatch | at most 30 mV | 4.22 mV | fast_hot, seed 10 | met |
| offset_precal: offset before calibration, sigma | none | 0.71 mV | tt, 20 seeds | measured |
| hold_time: calibration held after reset release | at most 150 ms | 70.3 ms | tt | met |
| drift: out over 0.5 s of hold, +2 and -2 mV of offset, 50 fA of leakage mismatch | at most 60 mV | 16.6 mV | fast_hot | met |
| supply_current: without arrays and reference | at most 40 uA | 19.5 uA | tt | met |
| lna_stability: phase margin, differential and common-mode loops | at least 45 deg | 55.9 deg | fast_hot, common mode | met |
| subtractor_stability | at least 45 deg | 77.1 deg | fast_hot | met |
| cal_loop_stability: at the calibrated point | at least 45 deg | 67.0 deg | fast_hot | met |
| model_agreement, model_gain | | | | pending: the Verilog-A model is not built |
| sequencer_bench, sequencer_reset | | | | pending: the sequencer bench is not built |
| flow_violations, flow_slack_slow, flow_slack_fast | | | | pending: the logic flow is not built |

Other figures of the same run: the hand-motion pulse gives 46.9 to 47.2 mV peak to peak at out, the calibration loop crosses over at 113 to 134 Hz, each LNA's closed-loop bandwidth is 2.8 to 3.5 kHz, and the readout bench took 629 to 654 s of CPU a corner (533 to 570 s in the CI runs of commits 82601ee and 2ed5833, whose figures are otherwise the same). Recorded design-review runs (doc/runs/, commit 95ef286) give cal_error of 0.16 to 0.41 mV with +2 mV and -2 mV forced at tt and slow_cold and no crossing of vref by more than 50 mV during calibration, drift of 16.6 mV at gmin 1e-15 against 122 mV at gmin 1e-12, and at least 74 mV of saturation margin on every array_bias and trim_gm device at slow_cold.

What is not met or not built is listed in signoff/pending, which `make test` prints: the model, recalibration, the sequencer bench and flow, the drawn core and its layout, the planted layout, logic and model faults, the datasheet, the trim range's 6-sigma coverage, and the readout bench's CPU budget.

The readout bench at tt, from vdd = 0: calibration within the first 75 ms, the 60 uV chop from 0.1 to 1.1 s, and the slower hand-motion pulse from 1.6 s (doc/runs/readout_tt.txt, commit 95ef286).

![out against time at tt](doc/img/readout_tt.png)

## Commands

| command | what it does |
|---|---|
| `make readout` | builds the netlists and the sequencer, runs the readout bench at tt through `signoff sim`, prints its figures and writes build/plots/readout_tt.png |
| `make test` | builds everything, runs the tcltest suites, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make runs` repeats the design-review runs that are too long for CI and keeps their output, failures too, in doc/runs/.

## Ports

| port | function |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V |
| iref | bias reference, 1 uA into the pin |
| vref | output reference, 0.9 V |
| sens_a, sens_b | array nodes; each array is fed 1 uA plus its trim or pedestal current |
| out | output, 1000 x (sens_a - sens_b) around vref, into 10 pF |
| preset | high: both hold nodes are tied to v_mid |
| cal | high: the calibration loop drives hold_p; low with preset low: hold |

The sequencer heron_seq (rtl/heron_seq.sv) runs from clk = 4.096 kHz. After rst_n rises it holds preset for 32 cycles (7.8 ms) and cal for 256 cycles (62.5 ms), then sets ready, so the correction is held 70.3 ms after reset release. Periodic recalibration is not built yet, so quiet and interval are unused. When it is, a recalibration must start only while quiet is high, and the interval must stay below the time in which hold drift takes out to the end of its range: the interval codes 1 to 7 are to give 0.5 to 3.5 s in steps of 0.5 s.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, tclsh with tcllib (tcltest), gnuplot, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command of this design flow. `signoff run` judges every bench against the locked limits; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, one block a file |
| netlist/ | heron_readout.spice, the hand-written top level |
| rtl/ | heron_seq.sv, the calibration sequencer |
| benches/ | ngspice decks, one for each bench of signoff/heron.toml; bench-side models in benches/lib |
| meas/ | Tcl measurements run as post scripts |
| tests/ | tcltest suites, their input cases, and the planted fault |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, recorded runs |
