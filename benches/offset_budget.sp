* offset_budget: offset before calibration at out, with mismatch on one block at a time
* The readout is the masked variant of the top cell, in which each block
* keeps the sample's mismatch only while its mm_ parameter is 1. A run keeps
* its draw across alterparam and reset, so every block is judged on one sample.
* The offset is read at out in the preset state and referred to the input by
* the held DC gain, so the subtractor and its feedback count too.
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
.include build/netlist/heron_readout_masked.spice
.option gmin=1e-15

* in the order of the loop below: 0 every block, 1 arrays, 2 ref, 3 legs,
* 4 array, 5 core, 6 sub, 7 sub_fb, 8 cal, 9 ota, 10 leg, 11 none
.param budget_block=0
.param on_arrays={mc_mm_switch * (budget_block == 0 || budget_block == 1)}

.subckt tmos_masked sens temp vss mc_mm_switch=0
xarray sens temp vss tmos
.ends tmos_masked

* BENCH
* Instances in the order of readout_env.spice, so that a seed draws the same
* sample as in the other benches.
vsup vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
xdut vdd 0 iref vref sens_a sens_b out preset cal heron_readout_masked
+ mm_ref={mc_mm_switch * (budget_block == 0 || budget_block == 2)}
+ mm_legs={mc_mm_switch * (budget_block == 0 || budget_block == 3)}
+ mm_array={mc_mm_switch * (budget_block == 0 || budget_block == 4)}
+ mm_core={mc_mm_switch * (budget_block == 0 || budget_block == 5)}
+ mm_sub={mc_mm_switch * (budget_block == 0 || budget_block == 6)}
+ mm_sub_fb={mc_mm_switch * (budget_block == 0 || budget_block == 7)}
+ mm_cal={mc_mm_switch * (budget_block == 0 || budget_block == 8)}
+ mm_ota={mc_mm_switch * (budget_block == 0 || budget_block == 9)}
+ mm_leg={mc_mm_switch * (budget_block == 0 || budget_block == 10)}
xsens_a sens_a temp_a 0 tmos_masked mc_mm_switch={on_arrays}
xsens_b sens_b temp_b 0 tmos_masked mc_mm_switch={on_arrays}
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
cload out 0 10p
vtemp_a temp_a 0 dc 0
vtemp_b temp_b 0 dc 0
vhigh high 0 dc {vdd}

* STATES
* preset: hold nodes on v_mid through the preset switches, ties open
* held: calibrated point, then ties closed and cal low, as in the gain bench
vpreset preset 0 dc {vdd}
vcal cal 0 dc 0
vtie_p tie_p 0 dc 0
rtie_p tie_p tie_pl 1e18 noisy=0
ltie_p tie_pl xdut.xzone.hold_p 1e12
vtie_n tie_n 0 dc 0
rtie_n tie_n tie_nl 1e18 noisy=0
ltie_n tie_nl xdut.xzone.hold_n 1e12

.control
set num_threads=1
* 50 uV at the array gate for the DC gain, 0.2 V at out before nulling
set step = 0.05
set window = 0.2
set index = 0
foreach block all arrays ref legs array core sub sub_fb cal ota leg none
  alterparam budget_block = $index
  reset

  * PRESET STATE
  * preset high and cal low, from the netlist or from the end of the last pass
  alter vtemp_a dc = 0
  alter rtie_p resistance = 1e18
  alter rtie_n resistance = 1e18
  op
  let high_level = v(high)
  set high = "$&high_level"
  let error_0 = v(out) - v(vref)
  let sens_0 = v(sens_a) - v(sens_b)
  set error = "$&error_0"
  set sens_preset = "$&sens_0"

  * HELD DC GAIN
  * from out and the array nodes at two array inputs, one step apart
  alter vpreset dc = 0
  alter vcal dc = $high
  op
  let hold_p = v(xdut.xzone.hold_p)
  let hold_n = v(xdut.xzone.hold_n)
  alter vtie_p dc = $&hold_p
  alter vtie_n dc = $&hold_n
  alter rtie_p resistance = 1e9
  alter rtie_n resistance = 1e9
  alter vcal dc = 0
  op
  let held_error = 1000 * abs(v(out) - v(vref))
  if held_error > 30
    echo "error: out is more than 30 mV from vref in the held state ($block)"
    quit 1
  end
  let out_0 = v(out)
  let sens_held = v(sens_a) - v(sens_b)
  set out_held = "$&out_0"
  set sens_held = "$&sens_held"
  alter vtemp_a dc = $step
  op
  let gain_dc = (v(out) - $out_held) / (v(sens_a) - v(sens_b) - $sens_held)
  let input_slope = (v(sens_a) - v(sens_b) - $sens_held) / $step
  set gain = "$&gain_dc"
  set slope = "$&input_slope"
  echo "held_gain_{$block} = $gain"

  * NULLING
  * Past the window out may clip, so the array input is moved until out
  * comes back near vref and the move at the array nodes is taken off.
  alter vtemp_a dc = 0
  alter rtie_p resistance = 1e18
  alter rtie_n resistance = 1e18
  alter vpreset dc = $high
  set shift = 0
  set sens_now = $sens_preset
  set tries = 0
  while abs($error) > $window
    let tries_next = $tries + 1
    set tries = "$&tries_next"
    if $tries > 8
      echo "error: out does not come back within $window V of vref ($block)"
      quit 1
    end
    let shift_next = ($shift) - ($error) / (($gain) * ($slope))
    set shift = "$&shift_next"
    alter vtemp_a dc = $shift
    op
    let error_now = v(out) - v(vref)
    let sens_diff = v(sens_a) - v(sens_b)
    set error = "$&error_now"
    set sens_now = "$&sens_diff"
  end

  let offset = (($error) / ($gain) - (($sens_now) - ($sens_preset))) * 1e6
  echo "offset_{$block}_uv = $&offset"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
