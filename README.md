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

The sequencer heron_seq (rtl/heron_seq.sv) runs from clk = 4.096 kHz. After rst_n rises it holds preset for 32 cycles (7.8 ms) and cal for 256 cycles (62.5 ms), then sets ready, so the correction is held 70.3 ms after reset release.

## Results

RESULTS_TABLE

The readout bench at tt, from vdd = 0: calibration within the first 75 ms, the 60 uV chop from 0.1 to 1.1 s, and the slower hand-motion pulse from 1.6 s (RESULTS_PLOT_RUN).

![out against time at tt](doc/img/readout_tt.png)

## Commands

| command | what it does |
|---|---|
| `make readout` | builds the netlists and the sequencer, runs the readout bench at tt through `signoff sim`, prints its figures and writes build/plots/readout_tt.png |
| `make test` | builds everything, runs the tcltest suites, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make runs` repeats the design-review runs that are too long for CI and keeps their output, failures too, in doc/runs/.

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
