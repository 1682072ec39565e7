lna_loop: loop gain of both low-noise op-amps with the shared feedback
.include benches/lib/tmos.spice

* SUPPLY
Vsupply source 0 {vdd}
Rsupply source vdd 2 noisy=0

* ARRAYS
Iarray_a vdd sens_a dc 1.125u
Rarray_a vdd sens_a 1g noisy=0
Iarray_b vdd sens_b dc 1.125u
Rarray_b vdd sens_b 1g noisy=0
xtmos_a sens_a temp_a 0 tmos
xtmos_b sens_b temp_b 0 tmos
Vtemp_a temp_a 0 dc 0 ac 0
Vtemp_b temp_b 0 dc 0 ac 0

* BIAS
Ibias_a vdd ib_a dc 1u
Rbias_a vdd ib_a 1g noisy=0
Ibias_b vdd ib_b dc 1u
Rbias_b vdd ib_b 1g noisy=0

* AMPLIFIERS AND FEEDBACK
xlna_a sens_a fb_a drive_a ib_a vdd 0 lna
xlna_b sens_b fb_b drive_b ib_b vdd 0 lna
xlna_fb out_a fb_a fb_b out_b 0 lna_fb

* LOOP PROBES
* The loop is broken between each amplifier output and its load. Vprobe
* injects voltage and Iprobe current in two runs, which give Tv = -v(drive)/v(out)
* and Ti = i(load side)/i(amplifier side), and T = (Tv*Ti - 1)/(Tv + Ti + 2).
Vprobe_a out_a drive_a dc 0 ac 0
Iprobe_a 0 drive_a dc 0 ac 0
Vprobe_b out_b drive_b dc 0 ac 0
Iprobe_b 0 drive_b dc 0 ac 0

* SUBTRACTOR INPUT NETWORK
Vsub sub 0 dc 0.45
Rsub_a out_a sub 100k noisy=0
Rsub_b out_b sub 100k noisy=0
Csub_a out_a 0 1p
Csub_b out_b 0 1p

* WIRE LOADS
Cw_out_a out_a 0 20f
Cw_out_b out_b 0 20f
Cw_fb_a fb_a 0 10f
Cw_fb_b fb_b 0 10f
Cw_sens_a sens_a 0 30f
Cw_sens_b sens_b 0 30f

* INNER WIRE LOADS, estimated
* The lna leaf carries none, because extraction gives the drawn core its own.
Cw_a_x xlna_a.x 0 10f
Cw_a_y xlna_a.y 0 10f
Cw_a_tail xlna_a.tail 0 20f
Cw_a_mir xlna_a.mir 0 10f
Cw_a_deg3 xlna_a.deg3 0 5f
Cw_a_deg4 xlna_a.deg4 0 5f
Cw_a_pbias xlna_a.pbias 0 10f
Cw_b_x xlna_b.x 0 10f
Cw_b_y xlna_b.y 0 10f
Cw_b_tail xlna_b.tail 0 20f
Cw_b_mir xlna_b.mir 0 10f
Cw_b_deg3 xlna_b.deg3 0 5f
Cw_b_deg4 xlna_b.deg4 0 5f
Cw_b_pbias xlna_b.pbias 0 10f

.control
set num_threads=1
save drive_a out_a out_b sens_a vprobe_a#branch

op
let vout_a = v(out_a)
let vout_b = v(out_b)
let vsens_a = v(sens_a)
echo "out_a_v = $&vout_a"
echo "out_b_v = $&vout_b"
echo "sens_a_v = $&vsens_a"

* Both outputs must sit near the array node, else an amplifier has railed.
if abs(vout_a - vsens_a) > 0.05 | abs(vout_b - vsens_a) > 0.05
  echo "ERROR: outputs are not at the input common mode"
  quit 1
end

* DIFFERENTIAL LOOP
alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
alter @vprobe_b[acphase] = 180
ac dec 40 10 100meg
let tv = -v(drive_a) / v(out_a)
alter @vprobe_a[acmag] = 0
alter @vprobe_b[acmag] = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
alter @iprobe_b[acphase] = 180
ac dec 40 10 100meg
let ti = (1 + i(vprobe_a)) / (-i(vprobe_a))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let treal = real(t)
let timag = imag(t)
* The phase comes from the real and imaginary parts at the crossing, because
* cph can be off by 360 degrees in some mismatch samples.
meas ac ugf_dm when tdb = 0 fall = 1
meas ac re_dm find treal at = ugf_dm
meas ac im_dm find timag at = ugf_dm
let ph_dm = 180 / pi * atan(im_dm / re_dm)
if re_dm < 0
  let ph_dm = ph_dm - 180
end
if ph_dm > 0
  let ph_dm = ph_dm - 360
end
let pm_dm = 180 + ph_dm
let ugf_dm_khz = ugf_dm / 1e3
set pm_dm = "$&pm_dm"
set ugf_dm_khz = "$&ugf_dm_khz"

* COMMON-MODE LOOP
alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
alter @vprobe_b[acphase] = 0
ac dec 40 10 100meg
let tv = -v(drive_a) / v(out_a)
alter @vprobe_a[acmag] = 0
alter @vprobe_b[acmag] = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
alter @iprobe_b[acphase] = 0
ac dec 40 10 100meg
let ti = (1 + i(vprobe_a)) / (-i(vprobe_a))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let treal = real(t)
let timag = imag(t)
meas ac ugf_cm when tdb = 0 fall = 1
meas ac re_cm find treal at = ugf_cm
meas ac im_cm find timag at = ugf_cm
let ph_cm = 180 / pi * atan(im_cm / re_cm)
if re_cm < 0
  let ph_cm = ph_cm - 180
end
if ph_cm > 0
  let ph_cm = ph_cm - 360
end
let pm_cm = 180 + ph_cm
let ugf_cm_khz = ugf_cm / 1e3
set pm_cm = "$&pm_cm"
set ugf_cm_khz = "$&ugf_cm_khz"

* CLOSED-LOOP DIFFERENTIAL BANDWIDTH
* The array shift is 1 mV per volt of temp, so 0.5 V each side is 1 mV differential.
alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @vtemp_a[acmag] = 0.5
alter @vtemp_b[acmag] = 0.5
alter @vtemp_b[acphase] = 180
ac dec 40 10 100meg
let gain = db(v(out_a) - v(out_b))
meas ac gain_low find gain at = 20
let gain_3db = gain_low - 3
meas ac bw_closed when gain = gain_3db fall = 1
let bw_closed_khz = bw_closed / 1e3

echo "pm_deg = $pm_dm"
echo "pm_deg = $pm_cm"
echo "pm_dm_deg = $pm_dm"
echo "pm_cm_deg = $pm_cm"
echo "ugf_dm_khz = $ugf_dm_khz"
echo "ugf_cm_khz = $ugf_cm_khz"
echo "bw_closed_khz = $&bw_closed_khz"
let gain_dm_db = gain_low + 60
echo "gain_dm_db = $&gain_dm_db"
.endc

.end
