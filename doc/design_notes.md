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

## Bias

- **Bias ratios set by fingers were off by 15%.** Two and one 1.5 um fingers gave 0.43 and 0.21 uA against a four-finger 1 uA reference. bias_gen now uses copies of one 1.5/6 unit (0.1 uA is the same width at L = 15).
- **The array mirror had 22 mV of saturation margin at slow_cold.** The self-bias resistor was drawn at 48 kOhm instead of 160 kOhm (the sheet resistance was applied to the wrong length). It is now 240 kOhm, which gives at least 64 mV on every device of array_bias from 0.2 to 0.6 V at all three corners.

## Benches

- **The hold edge came at 35 ms instead of 70 ms.** The clock's input bridge had a band between its two thresholds, so every edge passed through the unknown state, and Verilog counted 0 to X and X to 1 as two rising edges. The bridge now has a single threshold at vdd/2.
- **The power-up transient stalled at 40 ns at fast_hot** (time step too small on an array node). The clock reached the bridges before the supply was up. The clock now starts at 1.5 ms, after the supply ramp, as the chip's own clock would.
- **The power-up transient stalled in the supply ramp with a forced offset** under trapezoidal integration. The power-up benches use Gear integration.
- **psrr printed no figure.** ngspice's measure results live in the plot of their own analysis, so the differential gain was gone after the supply run. The gain is kept in a control variable.
- **noise read the spectral plot instead of the totals.** Plot numbers are shared between analyses in one run (here noise2 was the spectra and noise3 the totals). The bench prints the current plot right after the analysis, which is the integrated one.
