sub_loop: subtractor loop gain in its own feedback, Tian probe at the output
.include benches/lib/sources.spice

* SUPPLY AND BIAS
Vsupply src 0 dc {vdd}
xsupply src vdd 0 supply
Ibias vdd ib dc 0.5u

* LNA OUTPUTS AND REFERENCE
Vcm cm 0 dc 0.45
Rout_a cm in_a 1k noisy=0
Rout_b cm in_b 1k noisy=0
xref vref 0 vref_src

* AMPLIFIER AND FEEDBACK
xsub sub_p sub_n amp ib vdd 0 subtractor
xsub_fb in_a in_b sub_n sub_p out vref 0 sub_fb
cw_sub_p sub_p 0 10f
cw_sub_n sub_n 0 10f

* LOOP PROBE
* The probe carries no DC, so the operating point is the closed-loop one.
Vprobe amp out dc 0 ac 1
Iprobe 0 amp dc 0 ac 0

* LOADS
Cload out 0 10p
Cota out 0 0.5p

.control
set num_threads=1
save v(amp) v(out) i(vprobe) i(vsupply)

* OPERATING POINT
op
let vout_v = v(out)
let supply_ua = -1e6*i(vsupply)
echo "vout_v = $&vout_v"
echo "supply_ua = $&supply_ua"
if abs(vout_v - 0.9) > 0.3
  echo "ERROR: out is not near vref, the operating point is wrong"
  quit 1
end

* VOLTAGE INJECTION
ac dec 40 0.1 100meg
let tv = -v(amp)/v(out)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 100meg
let ti = (1 - i(vprobe))/i(vprobe)

* LOOP GAIN
* A failed meas keeps the value it had, so each result starts out of range.
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf = -1
let phase_ugf = 1
let gain_dc = -1
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac gain_dc find loop_db at=0.1
if ugf < 0 | phase_ugf > 0 | gain_dc < 0
  echo "ERROR: the loop gain has no unity crossing"
  quit 1
end

let pm = 180 + phase_ugf
let ugf_khz = ugf/1e3
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
echo "gain_dc_db = $&gain_dc"
rusage time
.endc
.end
