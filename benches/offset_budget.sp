* offset_budget: offset before calibration with mismatch on one block at a time
* The readout is the masked variant of the top cell, in which each block
* keeps the sample's mismatch only while its mm_ parameter is 1. A run keeps
* its draw across alterparam and reset, so every block is judged on one sample.
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
.include build/netlist/heron_readout_masked.spice
.option gmin=1e-15

* in the order of the loop below: 0 all blocks, 1 arrays, 2 bias_gen,
* 3 array_bias, 4 lna_core, 5 subtractor, 6 sub_fb, 7 trim_gm
.param budget_block=0
.param on_arrays={mc_mm_switch * (budget_block == 0 || budget_block == 1)}

.subckt tmos_masked sens temp vss mc_mm_switch=0
xarray sens temp vss tmos
.ends tmos_masked

* BENCH
vsup vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
xsens_a sens_a 0 0 tmos_masked mc_mm_switch={on_arrays}
xsens_b sens_b 0 0 tmos_masked mc_mm_switch={on_arrays}
cload out 0 10p
vpreset preset 0 dc {vdd}
vcal cal 0 dc 0
xdut vdd 0 iref vref sens_a sens_b out preset cal heron_readout_masked
+ mm_bias={mc_mm_switch * (budget_block == 0 || budget_block == 2)}
+ mm_array={mc_mm_switch * (budget_block == 0 || budget_block == 3)}
+ mm_core={mc_mm_switch * (budget_block == 0 || budget_block == 4)}
+ mm_sub={mc_mm_switch * (budget_block == 0 || budget_block == 5)}
+ mm_sub_fb={mc_mm_switch * (budget_block == 0 || budget_block == 6)}
+ mm_trim={mc_mm_switch * (budget_block == 0 || budget_block == 7)}
+ mm_ota=0 mm_hold=0

.control
set num_threads=1
* offset at the inputs in the preset state, from the low-noise outputs, as
* the calibrate bench takes it at the end of preset
set index = 0
foreach block all arrays bias_gen array_bias lna_core subtractor sub_fb trim_gm
  alterparam budget_block = $index
  reset
  op
  let offset = (v(xdut.out_a) - v(xdut.out_b)) / 50 * 1e6
  echo "offset_{$block}_uv = $&offset"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
