* psrr_budget: input-referred supply rejection at 1 kHz with the ripple on one block at a time
* The readout is the split variant of the top cell, in which each block takes
* vdd through a 0 V source of its own. The held state is found as in psrr.
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
.include build/netlist/heron_readout_split.spice
.option gmin=1e-15

* BENCH
vsup vsrc 0 dc {vdd} ac 0
xsupply vsrc vdd 0 supply
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
xsens_a sens_a temp_a 0 tmos
xsens_b sens_b temp_b 0 tmos
vtemp_a temp_a 0 dc 0 ac 1
vtemp_b temp_b 0 dc 0
cload out 0 10p
xdut vdd 0 iref vref sens_a sens_b out preset cal heron_readout_split

* HELD STATE
vpreset preset 0 dc 0
vcal cal 0 dc {vdd}
vtie_p tie_p 0 dc 0
rtie_p tie_p tie_pl 1e18 noisy=0
ltie_p tie_pl xdut.hold_p 1e12
vtie_n tie_n 0 dc 0
rtie_n tie_n tie_nl 1e18 noisy=0
ltie_n tie_nl xdut.hold_n 1e12

.control
set num_threads=1

* CALIBRATED POINT, THEN HOLD
op
let hold_p = v(xdut.hold_p)
let hold_n = v(xdut.hold_n)
alter vtie_p dc = $&hold_p
alter vtie_n dc = $&hold_n
alter rtie_p resistance = 1e9
alter rtie_n resistance = 1e9
alter vcal dc = 0
op
let held_error = 1000 * abs(v(out) - v(vref))
echo "held_error_mv = $&held_error"
if held_error > 30
  echo "error: out is more than 30 mV from vref in the held state"
  quit 1
end

* DIFFERENTIAL GAIN
ac lin 1 1k 1k
let gain = db(v(out) / (v(sens_a) - v(sens_b)))
set gain_db = "$&gain"
alter vtemp_a ac = 0

* WHOLE SUPPLY, ripple referred to the vdd pin
alter vsup ac = 1
ac lin 1 1k 1k
let psrr = $gain_db - db(v(out) / v(vdd))
echo "psrr_all_db = $&psrr"
alter vsup ac = 0

* ONE BLOCK AT A TIME
foreach block bias array core sub ota hold trim
  alter v.xdut.vsupply_$block acmag = 1
  ac lin 1 1k 1k
  let psrr = $gain_db - db(v(out))
  echo "psrr_{$block}_db = $&psrr"
  alter v.xdut.vsupply_$block acmag = 0
end
.endc
.end
