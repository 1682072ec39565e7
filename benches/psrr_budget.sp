* psrr_budget: supply rejection of the held readout by supply path and by block mismatch
* The readout is the masked variant of the top cell: each block takes vdd
* through a 0 V source of its own and keeps the sample's mismatch only while
* its mm_ parameter is 1. The held state is found as in psrr.
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
.include build/netlist/heron_readout_masked.spice
.option gmin=1e-15

* in the order of the mismatch loop below: 0 every block, 1 arrays, 2 ref,
* 3 legs, 4 array, 5 core, 6 sub, 7 sub_fb, 8 cal, 9 ota, 10 leg, 11 none
.param budget_block=0
.param on_arrays={mc_mm_switch * (budget_block == 0 || budget_block == 1)}

.subckt tmos_masked sens temp vss mc_mm_switch=0
xarray sens temp vss tmos
.ends tmos_masked

* BENCH
* Instances in the order of readout_env.spice, so that a seed draws the same
* sample as in psrr. iref's path to vdd has its own 0 V source too.
vsup vsrc 0 dc {vdd} ac 0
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
xiref iref vdd_iref 0 iref_src
vsupply_iref vdd_iref vdd dc 0 ac 0
cload out 0 10p
vtemp_a temp_a 0 dc 0 ac 1
vtemp_b temp_b 0 dc 0
vmismatch mismatch 0 dc {mc_mm_switch}
vhigh high 0 dc {vdd}
.include benches/lib/held.spice

.control
set num_threads=1
set index = 0
foreach block all arrays ref legs array core sub sub_fb cal ota leg none
  alterparam budget_block = $index
  reset

  * CALIBRATED POINT, THEN HOLD
  * every source set again, whether or not reset undid the last pass
  alter vtemp_a acmag = 1
  alter vsup acmag = 0
  alter vtie_p dc = 0
  alter vtie_n dc = 0
  alter rtie_p resistance = 1e18
  alter rtie_n resistance = 1e18
  if $index eq 0
    op
    let high = v(high)
    set high = "$&high"
  end
  alter vcal dc = $high
  op
  let sampled = v(mismatch)
  set sampled = "$&sampled"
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

  * DIFFERENTIAL GAIN, 1 kHz and 1 MHz
  ac dec 1 1k 1meg
  let points = length(frequency)
  if points ne 4
    echo "error: the AC run does not hold 1 kHz and 1 MHz alone"
    quit 1
  end
  let gain_band = db(v(out) / (v(sens_a) - v(sens_b)))
  let gain_1k = gain_band[0]
  let gain_1meg = gain_band[3]
  set gain_1k = "$&gain_1k"
  set gain_1meg = "$&gain_1meg"
  alter vtemp_a acmag = 0

  * WHOLE SUPPLY, ripple referred to the vdd pin
  alter vsup acmag = 1
  ac dec 1 1k 1meg
  set whole = $curplot
  let ripple = v(out) / v(vdd)
  let psrr_1k = $gain_1k - db(ripple[0])
  let psrr_1meg = $gain_1meg - db(ripple[3])
  echo "psrr_{$block}_db = $&psrr_1k"
  echo "psrr_1meg_{$block}_db = $&psrr_1meg"
  alter vsup acmag = 0

  * BY SUPPLY PATH, with the mismatch of every block of the sample
  * Ripple goes on one path's source at a time. The little that its current
  * leaves on the vdd pin reaches every path, so that share is taken off with
  * the whole-supply transfer. What is left adds up to the whole-supply
  * ripple as phasors, in mV at out per V at the vdd pin.
  if $index eq 0
    let part = 1000 * real(ripple[0])
    echo "ripple_all_1k_re = $&part"
    let part = 1000 * imag(ripple[0])
    echo "ripple_all_1k_im = $&part"
    let part = 1000 * real(ripple[3])
    echo "ripple_all_1meg_re = $&part"
    let part = 1000 * imag(ripple[3])
    echo "ripple_all_1meg_im = $&part"
    foreach path ref legs array core sub cal ota
      alter v.xdut.vsupply_$path acmag = 1
      ac dec 1 1k 1meg
      let share = v(out) - {$whole}.ripple * v(vdd)
      let part = 1000 * real(share[0])
      echo "ripple_{$path}_1k_re = $&part"
      let part = 1000 * imag(share[0])
      echo "ripple_{$path}_1k_im = $&part"
      let part = 1000 * real(share[3])
      echo "ripple_{$path}_1meg_re = $&part"
      let part = 1000 * imag(share[3])
      echo "ripple_{$path}_1meg_im = $&part"
      alter v.xdut.vsupply_$path acmag = 0
    end
    alter vsupply_iref acmag = 1
    ac dec 1 1k 1meg
    let share = v(out) - {$whole}.ripple * v(vdd)
    let part = 1000 * real(share[0])
    echo "ripple_iref_1k_re = $&part"
    let part = 1000 * imag(share[0])
    echo "ripple_iref_1k_im = $&part"
    let part = 1000 * real(share[3])
    echo "ripple_iref_1meg_re = $&part"
    let part = 1000 * imag(share[3])
    echo "ripple_iref_1meg_im = $&part"
    alter vsupply_iref acmag = 0

    * one block's mismatch at a time only in a mismatch sample
    if $sampled < 0.5
      break
    end
  end
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
