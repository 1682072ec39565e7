# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix.

## Signal chain

- **pfet_01v8 input pairs had no tail headroom.** The LNA tail sat at 1.45 V at tt and the subtractor tail at 1.54 V on a 1.62 V supply at slow_cold, because the standard PMOS threshold is about 1.0 to 1.1 V in these models. Both input pairs are now pfet_01v8_lvt.
- **The low-Vt pairs then fell into triode at fast_hot.** A standard NMOS mirror under a low-Vt pair left the pair's drain too high at 0.3 V input. The mirrors and the LNA gain stage moved to nfet_01v8_lvt, with pair L = 8 in the subtractor.
- **LNA noise was 3.3 uV.** NMOS flicker in the mirror load dominated, about 2.7 times pfet_01v8_lvt per area. The mirror is now 1600 um2 per device with 0.12 V of source degeneration (res_high_po), and the bias devices were enlarged after they showed up at fast_hot.
- **LNA common-mode phase margin was 40 to 45 degrees.** A right-half-plane zero (nulling resistor below 1/gm of the gain stage) and the mirror pole-zero pair ate the margin. The nulling resistor is now 278 kOhm, which puts a left-half-plane zero near the crossover.
- **An nfet with L = 60 um had no model.** The kit's ngspice models stop at L = 20.2 um, so every device is kept at L <= 20.
- **Subtractor noise was 10 uV with a 2/8 mirror.** Its flicker alone gave 7 uV. The mirror is now 5/20.
- **A 4 um load device gave 0.74 uA instead of 1 uA.** Its width fell into another model bin than its 2 um reference. It is now two 2 um fingers.
- **The subtractor's loop gain is only 40 to 44 dB** with the low-Vt mirror (output conductance about 25 nS at any length) and the 2 MOhm R4. Its closed-loop gain is 19.5 to 19.7, so the chain is 0.1 to 0.2 dB under 60 dB. This is accepted for now; R3 = 200 kOhm would add about 4 dB of loop gain.

## Calibration loop

- **The first cal_hold was non-inverting,** so the loop ran away. Taking `in` on the followers made it inverting.
- **Complementary class-AB halves did not balance.** NMOS and PMOS halves moved the balance point with the corner and left a 60 mV error at fast_hot. cal_hold now uses two identical NMOS-lvt cells with their inputs swapped, so balance lands at in equal to the replica of cal_ota's output level.
- **lvt PMOS diodes at sub-nA currents sat on their off-current floor,** which gave a -5.8 mV error at fast_hot. The dividing mirrors use regular-threshold PMOS.
- **Ratios of narrow fingers and short mirrors drifted.** 0.42 um fingers gave 1.75 times the expected current for nf = 10 in weak inversion, and an L = 1 to L = 10 mirror was ten times off at fast_hot. Every ratio is now made of repeated units with fingers of 4 um or more and L of at least 4.
- **The combined offset of cal_ota and cal_hold started at 3.95 mV sigma.** Larger pairs, mirrors and bias units brought it to 1.61 mV (cal_ota alone 1.43 mV).
- **cal_ota's gain is 2.6 to 3.1, not the plan's 5.** The division in cal_hold sets the crossover instead (113 to 134 Hz, phase margin 67 to 71 degrees).
- **v_mid is 0.9 V, not 1.1 V.** With hold_p near 1.45 V at 1.62 V, trim_gm's pair and its PMOS output mirror had no headroom. trim_gm's pair is nfet_01v8_lvt so that its tails keep saturation at the low end of the hold range.
- **The offset before calibration was 0.71 mV sigma (20 seeds at tt), twice the plan's 0.36 mV.** The trim range of about +/-2.9 mV at slow_cold covered about 4 sigma instead of 6. The larger array mirror brought the spread to 0.54 mV, and the trim tails and G_T went up by 1.25 together (tails of five 4/20 fingers against a diode of four, degeneration 0.8 of the first), so full steering now gives +3.89 and -4.17 mV at slow_cold, 7.2 sigma.
- **The enlarged pedestal sink cost 9 dB of supply rejection.** A 20/20 sink has a higher output conductance than the first 1/20 one, and its drain followed vdd through the pedestal diode while the tails' drains were held, so psrr fell from 77 to 68 dB at every corner (63.1 dB at slow_cold, seed 18, under mismatch) and the trim gained a systematic offset of -0.18 to -0.42 mV. Array B now takes half of each pair branch through two one-finger mirrors. The two branches always sum to twice I_ped, so array B gets exactly I_ped whatever the hold difference, and psrr is 105 to 137 dB.
- **A cascode on the pedestal sink stalled power-up.** With its gate on hold_n or on ibias, every power-up transient at tt and fast_hot stopped in the first 30 ns with a time step too small on the array node, because the gate sits near 0 V at start-up. The cascode was dropped with the sink.

## Bias

- **The array mirror's output devices carried 82% of the noise power.** The 6/6 um sources gave 1.35 mV each at out, 2.1 uV input-referred at tt. They are now 24/20 um (four 6 um fingers, 480 um2), since flicker and mismatch fall with L in these models and W/L = 1.2 keeps the overdrive and the headroom. They now give 0.40 mV each at out and the readout 0.86 uV at tt.
- **Returning iref's 50 MOhm to vdd barely moved psrr** (+0.04 to +0.07 dB on the first cells), because the reference ripple reaches both arrays alike and shows only through mismatch. It adds about 24 nA through the resistor and raises the bias by about 3.6%.

- **Bias ratios set by fingers were off by 15%.** Two and one 1.5 um fingers gave 0.43 and 0.21 uA against a four-finger 1 uA reference. bias_gen now uses copies of one 1.5/6 unit (0.1 uA is the same width at L = 15).
- **The array mirror had 22 mV of saturation margin at slow_cold.** The self-bias resistor was drawn at 48 kOhm instead of 160 kOhm (the sheet resistance was applied to the wrong length). It went to 240 kOhm, which gave at least 64 mV on every device with the typical resistor corner.
- **With res high at slow_cold, the array mirror's sink had only 38.5 mV.** The larger self-bias drop pulled its drain down to 0.14 V. The resistor is now 190 kOhm, which leaves at least 74 mV on every device of array_bias and trim_gm over the headroom sweep at slow_cold.

## Noise contributors at tt

The largest devices in the noise bench's per-device totals at tt, on the schematic core (`signoff sim signoff/heron.toml noise --corner tt --schematic` on commit d64ec1a). The readout's input-referred noise is 0.857 uV there and 0.853 uV on the extracted core. Out carries 1000 times the input.

| device | mV at out |
|---|---|
| array_bias MPA, MPB | 0.395 each |
| lna M2 (inp side of the pair), A and B | 0.237 each |
| lna M1 (inn side of the pair), A and B | 0.236 each |
| lna M4 (mirror load), A and B | 0.177 each |
| trim_gm M8, the largest trim device | 0.092 |

Before the rework the two 6/6 um array sources gave 1.349 mV each and the trim_gm pedestal sink and tail 0.312 and 0.266 mV.

## Benches

- **The hold edge came at 35 ms instead of 70 ms.** The clock's input bridge had a band between its two thresholds, so every edge passed through the unknown state, and Verilog counted 0 to X and X to 1 as two rising edges. The bridge now has a single threshold at vdd/2.
- **The power-up transient stalled at 40 ns at fast_hot** (time step too small on an array node). The clock reached the bridges before the supply was up. The clock now starts at 1.5 ms, after the supply ramp, as the chip's own clock would.
- **The power-up transient stalled in the supply ramp with a forced offset** under trapezoidal integration. The power-up benches use Gear integration.
- **psrr printed no figure.** ngspice's measure results live in the plot of their own analysis, so the differential gain was gone after the supply run. The gain is kept in a control variable.
- **The noise analysis could not find the held operating point.** ngspice solves the point again for .noise, from scratch, and the hold-mode cells have nodes fed by pA, so gmin and source stepping failed and the transient fallback settled on a railed chain (400 uV of noise). The noise bench checks the held point first, then runs .noise with cal high and each hold node held by 1 F to its calibrated voltage, which is the held circuit in the band.
- **The drift bench lost its sequencer on `reset`.** After `alterparam` and `reset`, d_cosim came back with no ports. The bench now runs two readouts, at +2 mV and -2 mV, in one transient with one sequencer.
- **The readout bench runs past its CPU budget under load.** It took 448 s at tt alone on the machine (`signoff sim signoff/heron.toml readout --corner tt` on the first commit's cells) but 533 to 654 s a corner in the CI runs of commits c1037ed, 82601ee and 2ed5833, where it shares the machine with the mismatch runs, against the plan's 10 minutes. The plan's fallback, the clock as an XSPICE digital oscillator, ran five times faster on calibrate but stopped at most corners with "time reversal in Icarus Shim VPI": d_cosim cannot take back a clock event when ngspice rejects the analog step after it. The clock stays an analog pulse, which places a breakpoint on each edge; edges of 1 us instead of 20 ns saved only about a quarter. This stays on the pending list. On the extracted core it took 685 to 706 s a corner in the CI run of commit 06dc082 and 874 s at tt in `make readout` from a fresh clone of commit 3730a6c, so the drawn core did not bring it under the budget. Most of that time went to the stopped clock's breakpoints, as the clock notes below explain.
- **The clock set the readout's time steps long after it mattered.** With interval 0 no pin moves after the hold edge, so the readout and drift benches stop clk 10 ms after it. The readout at tt gave the same figures to every printed digit with the clock stopped and running to the end, in 458 against 739 s of CPU (doc/runs/readout_tt.txt and readout_clock_running_tt.txt, both on cal_core's schematic).
- **Stopping clk did not stop its time steps.** The clock was stopped by a behavioural source that passed the pulse until t_clk_stop and gave 0 after it, but the pulse source kept its breakpoints, so ngspice still took about 14 steps at every half period to the end of the run: 364,000 of the readout's 382,840 accepted steps at tt came after the clock had stopped, at about 6 us each. The pulse now ends by its count. The readout at tt on the schematics gave the same printed figures with 20,872 steps in 25 against 307 s of CPU, and drift at fast_hot the same figures in 90.5 against 422 s (`signoff sim ... --schematic -j 1` on both clock sources, with the rest of the tree alike).
- **The noise bench fell back to a transient op once cal_ota's leg was switched.** With the leg cut in hold, every node of cal_ota carries only leakage, and the op inside .noise failed gmin and source stepping at tt and slow_cold, which the post script refuses. With the leg forced on, or with `.option itl1=1000`, true gmin stepping completes; the bench takes the second, since the leg is off in the real held state. The figures came back unchanged (0.8526, 0.7823 and 0.9305 uV). `.option rshunt=1e12` also converged but moved out by 4 mV, and a .nodeset of cal_ota's nodes did not help.
- **noise read the spectral plot instead of the totals.** Plot numbers are shared between analyses in one run (here noise2 was the spectra and noise3 the totals). The bench prints the current plot right after the analysis, which is the integrated one.

## Drawn core

- **Every device landed on the origin.** The kit's Magic generators (mos, res and cap draw procedures) reset the box and always draw at (0, 0), so the first placement gave 208 DRC errors. Each device is now drawn at the origin, selected and moved to its place, and the wiring is drawn 1000 um to the right and moved back at the end.
- **The cell reported 43,543 um2.** The capacitor generator sets the cell's fixed bounding box to its own outline, which left a boundary layer at the origin. The script sets the fixed bounding box to the cell outline.
- **Latch-up rules LU.2 and LU.3 failed** in the two-column arrays, whose inner diffusion edges were more than 15 um from the ring. A tap strip now runs down each middle channel.
- **The amplifier came out 162 um wide,** because the 50 x 50 um Miller capacitor and a 48 um row of gain-stage devices set the outer column. C1 is drawn as two parallel 25 x 50 um halves, M8 as two parallel 4/16 devices, and the NMOS block is stacked 30 um wide, for 137.5 um.
- **A 2 x 4 row of L = 19 segments is 125 um wide.** With end dummies it leaves no room for the outer column, so each common-centroid array is turned by 90 degrees: two columns of four (A B B A beside B A A B), with a dummy at both ends of each column. The centroid is shared in both directions.
- **lna_fb landed 0.27 um and 0.8 um off.** `getcell` placed the subcells by a bounding box other than the one `select top cell` reports. Subcells are now placed by their origin.
- **A GDS written after a DRC style change read as res_generic_po in LVS.** The layout script writes the GDS before any DRC style is set and never changes it.
- **Via pads of 0.4 um broke the metal3 minimum area.** Stacked pads are now 0.5 um.
- **R1a and R1b did not share one centroid.** R1a took 25 slots on the left of R2 and 24 on the right, so the centroid check put R1a and R1b 1.04 unit pitches apart, while R1a + R1b and R2 were exactly centred. The string now places R1a on the sides L L R L R for its first five slots and then L R R L in groups of four, with R1b the mirror image: 0.02 pitch, and R1 against R2 still 0.

## Calibration core

- **The held-state noise run fell on a dead operating point.** With cal low and the hold nodes on 1 GOhm ties at gmin 1e-15, the op inside .noise failed gmin and source stepping and fell back to a transient op with both arrays off. out still sat on vref, so the held-error check passed, but the noise came out at 0.79 uV at tt with the arrays' own noise at 0.0001 uV and 38 uV at fast_hot. The `op` command on the same circuit found the live point. The noise run now ties the hold nodes through 1 kOhm (the 1e12 H still isolates them in the band) and sets gmin back to 1e-12, which the pinned hold nodes no longer feel.
- **v_mid was 0.98 V at tt.** The resistor was 970 um of res_high_po_0p35, taken as 900 kOhm, but this body simulates at about 1 kOhm per um of length (205 um gives 204.9 kOhm), so 966 kOhm. It is now 892 um for 0.900 V at tt with the bench reference, 0.932 V at slow_cold and 0.835 V at fast_hot.
- **The leakage mismatch term is still 50 fA.** The switch junctions on the hold nodes leak 67 to 72 fA each at fast_hot (drift bench probes), so 10% of the four is 28 fA. The net of a node is about 5 fA out, the NMOS junction leaking to vss and the PMOS one in from its well.
- **The drawn hold nodes extract 1.11 pF of wire capacitance each.** The buses and tabs should give about 0.1 pF, so Magic probably counts the top plates over metal3 beside the MIM devices. Both nodes carry it alike (1113.6 and 1112.5 fF), but if it is counted twice the extracted C_H is about 5% high and cal_drift about 5% optimistic. This has not been resolved.
- **The T-switches failed the centroid check.** They are drawn as mirror twins about the core's centre line, as planned, so the devices on hold_p and hold_n lay 2.2 pitches apart in y, and the group mixed an NMOS and a PMOS in each member, so no placement of single devices could pass it. What matters for the hold is in the extraction, so the group left the centroid check and the symmetry check (`make symmetry`) compares each net's coupling to hold_p with its coupling to hold_n, and the junctions on the two nodes. The twin nets of the switches (src, drain and tee of each side) are summed as one net, since src_p alone reads 932 aF off while the pair reads 144 aF.
- **Metal3 near the capacitor array broke capm rules.** Metal3 must stay 1.2 to 1.34 um from the MIM bottom plate and capm (capm.2b_a, capm.11), even on vss. The kit's resistor heads already carry mcon and metal1, so an added mcon failed ct.2, and the metal1 gate pads of L = 0.15 devices were below minimum area until widened.

## Build

- **xschem reported the leaves of lna_core as missing.** The kit's xschemrc does not search cells/, so the two lna instances and lna_fb netlisted as comments. The netlist rule appends cells/ to the symbol path, and the leaf symbols are primitives, so the core's netlist names the leaf subcircuits without copying them.
- **A mismatch run of the loop benches ran the nominal point only.** `--samples 20` applies to rows that have samples, and the locked loop rows have none. The review configuration signoff/review/heron_review.toml adds loop rows with 20 samples and the four crossings of the specification's ranges, outside CI.

## Model and records

- **The model drifted the wrong way where device leakage matters.** The fit took the current that a holding source feeds into a hold node as that node's leakage, but it is what the node's devices draw out. At fast_hot g_leak came out +9.3 fS instead of -21 fS, and the model drifted 19.6 and 22.6 mV against 20.1 and 19.3 mV on transistors. i_leak and g_leak are now the negated fed currents less the stated 50 fA, and the model drifts 20.2 and 19.7 mV.
- **The model record in CI ran on the tt defaults and could not fail.** The sequencer bench ran it on the model's built-in parameters and dropped its exit status. The model bench now runs the hand-step record at its own corner on the parameters it has just fitted, and fails on a failed check or a record without a repeat. The sequencer bench is Icarus only.
- **The buf_2 cells cost two thirds of a model record.** The model reads preset and cal as voltages, so its decks drive them straight from the dac_bridge. The 2.5 s record went from 91.0 s (doc/runs/model_record_hand_at_recal.txt) to 27.8 s of CPU at fast_hot (doc/runs/model_record_cost_fast_hot.txt), and the model's calibrate deck from 17.1 to 8.8 s.
- **The 2 Hz gain alone could not catch a wrong pole.** With f1 ten times too high the model still gave 59.86 dB. The model bench now prints its -3 dB frequency beside the transistor held readout's, 3.7 to 3.9% apart at the three corners. The noise agreement is no independent check, because the model's noise densities are fitted to the same transistor density over the same band.
- **The model bench failed on the extracted cal_core.** ngspice wrote both streams into one log, and on the extracted core its operating points print "Note: Starting dynamic gmin stepping" on stderr, which landed inside a figure's line (leak_p_2 = 3.9Note: ...), so every model row gave no value in the CI run of d04a66a. model_deck now keeps stdout in run.log and stderr in run.err, reads figures from the first and searches both for errors.
- **The reset test was blind to registers.** With one request flag left out of reset every output stayed known, so unknown_outputs was 0. The reset bench now also samples every register of heron_seq, and sequencer_reset counts both (6746 on that copy).

- **The model drifted 10 to 20% less than the transistors.** Its trim was first i_ped·tanh(g_t·vd/i_ped). At the ±2 mV calibrated points (vd near ±0.13 V) tanh has lost 12% of its slope, while the degenerated trim_gm pair has lost about 3%, so a given leakage moved out less. The trim is now x/(1 + x^4)^(1/4) of full steer. The model's 0.5 s drift at tt went from 12.7 and 14.4 mV to 15.0 and 16.8 mV, against 15.2 and 16.3 mV on transistors.
- **cal_hold does not slew alike in both directions.** Its largest current into hold_p is 0.94 nA raising the pair and 0.47 nA lowering it at tt. A single tanh limit misplaced the power-up transient, so the model takes both limits from the cal_block sweep.
- **A record check of 30 mV around vref over the whole hold failed by design.** At fast_hot the measured drift is about 41 mV/s, so out moves by about 140 mV in the 3.5 s of interval 7, well inside the specification's drift limit of 60 mV in 0.5 s. The 30 mV band now holds from 1 to 20 ms after each hold edge, where cal_error is taken, and the rails judge the rest of the record.
- **The model bench could not run the sequencer.** A command bench receives only the cells of its list, so d_cosim's output buffers were missing until sky130_fd_sc_hd__buf_2 joined the list.
- **A recorded run in a clean work tree stopped at once.** heron.toml loads the model's OSDI for every bench, so even a transistor-only run needs `make model` first. The make targets depend on `all`, which builds it.
- **ngspice control-language traps met in the budget and model decks.** `$name[acmag]` indexes the variable name, so an instance source is altered as `alter v.xdut.vsupply_$block acmag = 1`. A vector made before an `op` is gone from the new plot, so values carried across analyses are `set` variables. After `noise` the current plot holds the totals, and `setplot previous` reaches the spectra.
- **A CI run in a fresh clone hung in the sequencer bench and failed the model bench.** The clone lay in a folder with capitals (/tmp/tmp.gf1m67zXoK), and ngspice lowercases the netlist, d_cosim's file name with it, so Icarus could not open heron_seq.vvp. The model's calibrate deck then never left PRESET, and the hand-step record deadlocked in the shim (both threads in pthread_cond_wait, 4 s of CPU in 19 minutes). model_deck then wrote $ROOT as a path relative to the run folder, but that still held capitals when the project itself lay in such a folder: in a clone at /tmp/tmp.k6KVL8YloF, signoff's copies for the planted faults sat in /var/tmp/signoff-try37fqt/tmp.k6KVL8YloF, so the model bench of two faults lost heron_seq.vvp and the faults could not be judged. $ROOT is now `project`, a link that model_deck makes in each run folder to the project. The CPU table of the CI log then walked into that link and round the project without end, so its walk no longer follows links. It also ends a run whose ngspice gains no CPU time for 120 s and starts it once more, so a hang of the shim fails within minutes, and a second stall is an error.
- **The model bench read the calibration log from a folder that no longer existed.** The model's calibrate deck was renamed model_calibrate, so its run folder moved, but the bench still read calibrate/run.log. It now reads the folder of the deck it ran.
- **The budget did not reproduce the psrr bench at slow_cold.** Its variant opened cal_core into the schematic leaves while the psrr bench simulates the extraction, and the calibrated trim pair steers -3.5 mV on the schematic against +0.14 mV on the extraction, which splits the ripple of the bias lines unequally between fix_a and fix_b. The variants now keep a drawn core whole, and `make budget` fails beyond 1 dB from the psrr bench at any corner or seed.
- **An overdue recalibration was a short CAL.** After a long stretch without quiet the drift leaves the pair far off, and the model's slew (0.44 nA, from a sweep of out - vref within 0.3 V) cannot bring it back in 48 cycles. heron_seq now runs the full 256 cycles when a recalibration starts while ready is low. On transistors cal_hold slews about 0.8 nA with out at a rail, so the far-start deck settles in 10.4 ms, inside even a short CAL, and the model is the pessimistic side here.
