# Heron readout

Heron is a transistor-level readout IP in SKY130 for a battery-powered passive-infrared intruder sensor. Two thermal-transistor (TMOS) arrays are biased by cascoded mirrors, and an instrumentation amplifier takes their difference to the output 1000 times larger (60 dB over 0.5 to 5 Hz), centred on vref. A calibration loop trims the bias current of array A around a mid-scale pedestal until the output sits on vref, then opens its switches and holds the correction on MIM capacitors, so either sign of offset is cancelled and the chopped or moving infrared signal is read from a centred output. The structure follows "CMOS-SOI-MEMS Uncooled Infrared Security Sensor With Integrated Readout" (IEEE Journal of the Electron Devices Society, 2016), Sections III and IV, budgeted for a 1.62 to 1.98 V supply, -20 to 70 C and on-chip hold capacitors.

```
 iref ─► bias_ref ─► vbp, vbc ─► zone_bias ─► bias currents of the zone
            └──────► v_mid, cal_ota's leg (on while cal is high)

          array_bias            lna_fb (R1a R2 R1b)
 sens_a ──┬─(1 uA)──► lna A ─► out_a ─┐
 (TMOS A) │                           ├─► subtractor + sub_fb ─► out (1000 x, centred on vref)
 sens_b ──┼─(1 uA)──► lna B ─► out_b ─┘                     │
 (TMOS B) │                                                 │
          │  fix_a = I_ped + G_T·(hold_p - hold_n)          │
          ├◄─ trim_gm ◄─ hold_p, hold_n ◄─ cal_hold ◄─ drive ◄─ cal_ota ◄─ out, vref
          │  fix_b = matched I_ped          ▲ preset, cal
          │                                 │
 clk, rst_n, quiet, interval[2:0] ─► heron_seq ─► preset, cal, ready
```

The readout is one zone (heron_zone: array_bias, zone_bias, lna_core, the subtractor with sub_fb, and cal_core) beside a shared core (bias_ref and cal_ota), so that a four-zone sensor can share one calibration amplifier and one bias reference with the same cells. cal_ota's leg is cut while cal is low, so it draws nothing in hold.

The datasheet, doc/datasheet.md, gives the ports, operating conditions, electrical characteristics, error budget, model and curves for a user of the IP.

## Results

Every figure below is from one run of `.ci/run` in a fresh clone of commit df011a9 with an empty HOME and a read-only copy of the shared folder beside it (2026-12-24, 1413 s of wall time and 9238 s of CPU on 8 cores), which ran `signoff run` on signoff/heron.toml, signoff/lna_core.toml and signoff/cal_core.toml side by side. The last column gives the same row in the CI run of commit d04a66a, the last one before the readout was split into a zone and a shared core (1749 s of wall time). The view is the netlist that the row's bench simulated. "both extracted" means that lna_core and cal_core are the drawn cores, extracted by Magic with wiring capacitance, and bias_ref, zone_bias, array_bias, the subtractor, sub_fb and cal_ota are schematics with estimated wire loads, so signoff reports these rows as met on the schematic. The loop benches lna_loop, sub_loop and cal_loop need a break in the loop, so they run the leaves' schematics with inner loads from bench include files, and lna_loop_core breaks both LNA loops on the extracted core instead. "Worst" is the worst value over the corners the row names (tt; slow_cold: ss, 1.62 V, -20 C, res and cap high; fast_hot: ff, 1.98 V, 70 C, res and cap low) and, where the row has them, over 20 fixed-seed mismatch samples at each of those corners.

| row | limit | worst | where | view | status | d04a66a |
|---|---|---|---|---|---|---|
| function_typical: held chopped gain from power-up | 59 to 61 dB | 59.92 dB | tt | both extracted | met | 59.92 dB |
| function: the same at every corner | 59 to 61 dB | 59.86 dB | fast_hot | both extracted | met | 59.86 dB |
| gain: differential gain, 0.5 to 5 Hz | 59 to 61 dB | 59.86 dB | fast_hot | both extracted | met | 59.86 dB |
| noise: input-referred, 0.5 to 5 Hz, from .noise in the held state | at most 3 uV | 0.93 uV | fast_hot | both extracted | met | 0.93 uV |
| noise_stretch | at most 1.5 uV | 0.85 uV | tt | both extracted | met (stretch) | 0.85 uV |
| psrr: input-referred at 1 kHz | at least 60 dB | 116.9 dB | fast_hot | both extracted | met | 117.0 dB |
| psrr_mismatch | at least 60 dB | 70.2 dB | slow_cold, seed 12 | both extracted | met | 70.1 dB (seed 18) |
| psrr_1meg_stretch | at least 40 dB | 18.33 dB | fast_hot | both extracted | missed, stretch (listed in signoff/pending) | 19.65 dB (slow_cold) |
| cal_error: out from vref after the switches open | at most 30 mV | 0.24 mV | slow_cold | both extracted | met | 0.24 mV |
| cal_error_mismatch | at most 30 mV | 5.41 mV | fast_hot, seed 3 | both extracted | met | 4.82 mV (seed 14) |
| cal_error_offset: the same with -3 and +3 mV forced | at most 30 mV | 0.49 mV | slow_cold, -3 mV | both extracted | met | 0.48 mV |
| cal_settle: from out within 30 mV of vref to the hold edge, -3 and +3 mV | at least 0 ms | 54.1 ms | slow_cold, -3 mV | both extracted | met | 54.1 ms |
| offset_precal: offset before calibration, sigma | none | 0.41 mV | tt, 20 seeds | both extracted | measured | 0.44 mV |
| hold_time: calibration held after reset release | at most 150 ms | 70.3 ms | tt | both extracted | met | 70.3 ms |
| drift: out over 0.5 s of hold, +2 and -2 mV, leakage term checked against the junctions | at most 60 mV | 18.96 mV | fast_hot | both extracted | met | 18.96 mV |
| supply_current: without arrays and reference, in hold | at most 40 uA | 19.13 uA | tt | both extracted | met | 20.15 uA |
| lna_stability: phase margin, differential and common-mode loops | at least 45 deg | 51.7 deg | fast_hot, common mode | schematic, extracted loads | met | 51.7 deg |
| lna_stability_core: the same, broken on the extracted core | at least 45 deg | 54.4 deg | fast_hot, common mode | extracted | met | 54.4 deg |
| subtractor_stability | at least 45 deg | 77.1 deg | fast_hot | schematic | met | 77.1 deg |
| cal_loop_stability: at the calibrated point | at least 45 deg | 64.6 deg | fast_hot | schematic | met | 64.6 deg |
| model_agreement: model gain at 2 Hz against the transistors | at most 0.3 dB | 0.0055 dB | fast_hot | model | met | not measured |
| model_gain | 59 to 61 dB | 59.86 dB | fast_hot | model | met | not measured |
| model_bandwidth: -3 dB frequency against the transistors | at most 10% | 3.95% | tt | model | met | not measured |
| model_phase: phase at 10 kHz against the transistors | at most 5 deg | 3.41 deg | fast_hot | model | met | new row |
| model_hold_move: signed move over 0.5 s of hold against the transistors, in % of the larger of 25% of theirs and 3 mV | at most 100% | 35.5% | fast_hot | model | met | new row |
| sequencer_bench: failed checks of the Icarus bench | 0 | 0 | | RTL | met | 0 |
| sequencer_reset: unknown outputs and registers after reset in Icarus | 0 | 0 | | RTL | met | 0 |
| flow_violations: routing, antenna and DRC after the stock flow | 0 | 0 | | routed block | met | 0 |
| flow_slack_slow: worst setup or hold slack, ss 100 C 1.60 V, 5% derate | at least 0 ns | 0.628 ns | | routed block | met | 0.627 ns |
| flow_slack_fast: the same, ff -40 C 1.95 V | at least 0 ns | 0.157 ns | | routed block | met | 0.157 ns |
| core_noise: lna_core alone, input-referred, from .noise | at most 3 uV | 0.67 uV | fast_hot | extracted | met | 0.67 uV |
| cal_drift: the drift deck on cal_core's configuration | at most 60 mV | 18.96 mV | fast_hot | cal_core extracted, the rest schematic | met on the schematic of the undrawn blocks (listed in signoff/pending) | 18.95 mV |
| lna_core and cal_core DRC (KLayout deck and Magic's full rules), LVS | zero errors, match | 0 errors, match | | drawn | met | 0 errors, match |

lna_core and heron ended SIGNOFF PASS, and cal_core SIGNOFF OPEN, only on cal_drift, which signoff cannot sign off while the other blocks are schematics and which stands in signoff/pending. Every planted fault was caught: out and vref swapped at cal_ota by cal_error (984 mV at fast_hot), a recalibration that ignores quiet by sequencer_bench (26 failed checks), R2 of lna_fb halved by model_gain (65.84 dB at slow_cold), the model's leakage sign reverted by model_hold_move (836% at fast_hot), and lna_core's pair gate moved by its LVS. tcltest ran 278 cases with no failure, among them the two pattern slips of the centroid check (lna_core's pair and cal_hold's output mirror) and the planted wire of the symmetry check. The netlist check found no net of heron_zone or shared_core with a single connection, the centroid check passed all 17 groups, and the symmetry check gave 143.8 aF at worst against 780 aF, with equal junctions on the two hold nodes.

Commit 6a08c96, which only gives the centroid and symmetry checks one extraction reader, ran `.ci/run` the same way in 950 s of wall time and 6250 s of CPU, with every row's figure the same and the same verdicts. Commit d63d803, in which the model decks reach the project through a link in their run folder, ran it in a fresh clone with an empty HOME and no shared folder beside it (so the lock was not compared) in 1140 s of wall time and 7521 s of CPU, again with every figure and verdict the same. Commit 0b8af7b, which changes only the datasheet, ran it the same way in 907 s of wall time and 5669 s of CPU, with the same figures and verdicts. For the same work these runs took 5669 to 9238 s of CPU on this machine, so a machine with 2 cores would take roughly 50 to 80 minutes, within CI's two hours.

The figures moved from the last run only where the circuit or the sampling changed:

- supply_current fell by 1.02 uA, cal_ota's share, since its leg is now cut in hold. The calibrate bench gives 19.13, 18.29 and 19.69 uA in hold and 20.26, 19.36 and 20.91 uA in CAL at tt, slow_cold and fast_hot.
- cal_error_mismatch, offset_precal and psrr_mismatch moved to other seeds. cal_ota left the extracted cal_core and is now a schematic leaf, and cal_core was drawn again, so the same seeds draw other mismatch samples. cal_ota's offset appears at out one to one, and it sets cal_error_mismatch.
- psrr_1meg_stretch fell by 1.3 dB. The error budget puts 70 to 74% of the ripple at 1 MHz on the supply of bias_ref and zone_bias together, and the partition changed that path (bias_gen split into two leaves with wire loads on vbp and vbc, and cal_ota's leg cut in hold). Which of these changes moved it was not run apart.
- The readout bench took 108 to 121 s of CPU a corner, against 977 to 1008 s. The stopped clock still set a time step at each of its edges to the end of the run, and it now ends by its pulse count (doc/design_notes.md, Benches). calibrate is now the longest bench, with 7006 s over its 69 runs.

What is not met stays in signoff/pending, which `make test` prints: the 1 MHz stretch row, cal_drift on undrawn neighbours, and bias_core, shared_core, sub_core and the macro, which are not drawn yet.

The readout bench at tt, from vdd = 0: calibration within the first 75 ms, the 60 uV chop from 0.1 to 1.1 s, and the slower hand-motion pulse from 1.6 s (the CI run of commit 06dc082; the power-up sequence is the same with interval 0).

![out against time at tt](doc/img/readout_tt.png)

## Drawn cores

Two cores are drawn: lna_core and cal_core. Each is a set of Magic Tcl scripts in layout/ that place the kit's device generators and draw every wire by hand, and each has its own configuration (signoff/lna_core.toml, signoff/cal_core.toml) with zero DRC errors, an LVS match and one row on the extracted core alone. bias_core, sub_core, shared_core and the macro that places them are not drawn yet and stand in signoff/pending.

A project check, `make centroid`, flattens and extracts each core in Magic and fails unless every matched group shares its centroid within a tenth of its unit pitch. A group that misses stands in signoff/pending as `centroid:CORE:GROUP` and is printed as a miss.

A second project check, `make symmetry`, extracts cal_core flat and compares each net's coupling to hold_p with its coupling to hold_n, summing the switches' twin nets, and the junction area and perimeter on the two nodes. It fails beyond 780 aF of coupling, the difference that moves out by 1 mV at fast_hot for a net that steps the full supply, or beyond 0.08 um2 and 0.25 um of junction, a tenth of the leakage mismatch that fails cal_drift. The drawn core gives 143.8 aF at worst, on the switches' sources, and equal junctions.

### lna_core

lna_core holds both LNAs and the shared feedback string. It is drawn by layout/lna_core.tcl, which places the amplifier of layout/lna.tcl twice, LNA B mirrored about the vertical centre line, and the string of layout/lna_fb.tcl on that line. The core is 287 x 226.7 um (65,063 um2).

- Each input pair is four segments a device (28.75/19 um) in a common-centroid array inside its own n-well, tied to the tail, with a dummy at both ends of each column and a guard ring. The mirror loads and their degeneration resistors follow the same pattern. The arrays stand as two columns of four (A B B A beside B A A B), because a row of six L = 19 segments leaves no room for the outer column.
- The string keeps the unit size of the schematic. R2's two units sit at its centre with two dummies at each end. R1a takes the sides L L R L R for its first five slots and then L R R L in groups of four, and R1b is the mirror image, so R1a, R1b and R2 share one centroid (0.02 pitch between R1a and R1b).
- The Miller capacitor, the gain stage and the follower sit on the outer side of each amplifier, away from the pairs, and no wire crosses an input gate.
- layout/lna_core_loop.tcl draws the same core with its two out wires cut between follower and string, as the cell lna_core_loop, so that the bench lna_loop_core can break both loops on the extraction.

![lna_core layout](doc/img/lna_core_layout.png)

### cal_core

cal_core holds cal_hold with both 20 pF hold capacitors, and trim_gm. It is drawn by layout/cal_core.tcl from the leaf scripts layout/cal_hold.tcl and layout/trim_gm.tcl. cal_ota moved to the shared core, which is not drawn yet, and its script layout/cal_ota.tcl waits for it. The core is 529.8 x 112.5 um (59,602 um2).

- Each hold capacitor is four 50 x 50 um cap_mim_m3_1 units, interleaved with the other's in one row (A B B A B A A B) between two 4 um dummy strips. The hold node is the top plate on metal4, the bottom plate is vss, and nothing is drawn under the array.
- hold_p and hold_n run on metal4 buses between vss shields over a vss metal3 sheet, and preset and cal never cross them. Their extracted capacitance to vss is 1109.9 and 1108.6 fF.
- The two T-switches are mirror twins about the core's centre line in one n-well, with equal junctions on the hold nodes (0.1218 um2 and 1.42 um for each diffusion type). The symmetry check below judges them on the extraction.
- cal_hold's replica, push, pull and output mirrors and its class-AB pair, and trim_gm's pair and tails are interleaved with dummies, each sharing one centroid. fix_a and fix_b leave as parallel metal3 lines of equal length.

![cal_core layout](doc/img/cal_core_layout.png)

## Commands

| command | what it does |
|---|---|
| `make readout` | checks the tools (and installs gnuplot if it is missing), builds the netlists, the sequencer, the model and the layout, runs the readout bench at tt through `signoff sim`, prints its figures and writes build/plots/readout_tt.png; a few minutes from a fresh clone |
| `make test` | checks the tools, builds everything, runs the tcltest suites, the netlist check of heron_zone and shared_core, and the centroid and symmetry checks, runs `signoff run` on each configuration in signoff/ side by side, and prints signoff/pending; about 25 minutes on 8 cores |

`make layout` writes the .mag and .gds files of lna_core, lna_core_loop and cal_core into build/layout in a few seconds, and `make layout-png` redraws the two layout pictures from them. `make centroid` runs the centroid check on both drawn cores, `make symmetry` the hold-node symmetry check on cal_core, and `make netlist-check` fails on any net of heron_zone or shared_core with a single connection. `make flow` takes heron_seq through the stock OpenROAD flow into build/flow in about 2 minutes on two cores. `make runs` repeats the design-review runs that are too long for CI, `make crossings` runs each block's shortest bench at the four crossings of the specification's ranges, and `make loop-mismatch` runs the three loop benches with 20 mismatch seeds at the three corners, each in a few minutes on 8 cores. `make budget` records the error budget (noise, offset and rejection by block at three corners, rejection with mismatch on one block at a time over 20 seeds), then runs the psrr bench at the same corners and seeds and fails unless the budget's rejection at 1 kHz meets it within 1 dB, in about 80 minutes of CPU. `make records` runs the model bench at fast_hot and then the long model records on its parameters, with heron_seq in d_cosim, one after another, and then the full CAL from a far start on transistors, about 120 minutes of CPU in all. `make datasheet-plots` redraws the datasheet's curves. Each recorded run keeps its output, failures too, in doc/runs/ with the command and commit. Their configuration is signoff/review/heron_review.toml, which CI does not run, except where a run names signoff/heron.toml.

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

heron_readout (netlist/heron_readout.spice) places one zone beside the shared core, which a four-zone sensor will share between its zones.

| cell | holds | ports |
|---|---|---|
| heron_zone (netlist/heron_zone.spice) | zone_bias, array_bias, lna_core, subtractor, sub_fb, cal_core | vdd vss vbp vbc v_mid vref sens_a sens_b out drive preset cal |
| shared_core (netlist/shared_core.spice) | bias_ref, cal_ota and the switch on its leg | vdd vss iref vref in drive v_mid vbp vbc enable |

vbp and vbc are the gate lines of bias_ref's master mirror and cascode, from which zone_bias mirrors the zone's legs. drive is cal_ota's output into cal_hold. enable is cal in the one-zone readout, so cal_ota draws nothing in hold.

The sequencer heron_seq (rtl/heron_seq.sv) runs from clk = 4.096 kHz. After rst_n rises it holds preset for 32 cycles (7.8 ms) and cal for 256 cycles (62.5 ms), then sets ready, so the correction is held 70.3 ms after reset release. With interval = n (1 to 7) it recalibrates every 0.5·n s with a short CAL of 48 cycles, only while quiet is high, retried every 0.25 s otherwise. A recalibration followed within 0.5 s by a fall of quiet is repeated, and ready falls once a recalibration is one interval overdue. A recalibration that starts while ready is low runs the full 256-cycle CAL, and ready rises only after it. interval = 0 turns recalibration off.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog, xschem, Magic, Netgen, KLayout, Yosys with read_slang, OpenROAD with its flow scripts in $FLOW_HOME, tclsh with tcllib (tcltest, csv), gnuplot, the SKY130 kit under $PDK_ROOT, a Python with the klayout module in $PYTHON_EXE for the layout picture, and `signoff`, the sign-off command of this design flow. `signoff run` judges every bench against the locked limits; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, one block a file, and lna_core, which places the two lna and lna_fb |
| layout/ | Magic Tcl scripts of the drawn cores, and of cal_ota for the shared core to come |
| netlist/ | the hand-written netlists: heron_zone.spice (one zone), shared_core.spice and heron_readout.spice (one zone beside the shared core) |
| rtl/ | heron_seq.sv, the calibration sequencer |
| tb/ | the sequencer's self-checking bench and reset test for Icarus |
| model/ | heron_readout.va, the Verilog-A model of the top cell |
| flow/ | the configuration and constraints of the stock OpenROAD flow for heron_seq |
| benches/ | ngspice decks, one for each bench of signoff/heron.toml; bench-side models in benches/lib; the model bench's block decks and the model's own decks in benches/model |
| meas/ | Tcl measurements run as post scripts |
| tests/ | tcltest suites, their input cases, and the planted faults |
| signoff/ | the configurations, the locked limits and the pending list; review/ holds the design-review configuration |
| doc/ | design review, design notes, recorded runs, plots |
| scripts/ | the model, sequencer and flow benches, the netlist, centroid and symmetry checks, recorded runs, the error budget, netlist variants and plots |
