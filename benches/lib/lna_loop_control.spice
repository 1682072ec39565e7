* loop gain of both LNAs by Tian probes at their outputs
* The deck names each amplifier output drive_a, drive_b and its load out_a,
* out_b, with the probes Vprobe_a, Iprobe_a, Vprobe_b and Iprobe_b between.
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
rusage time
.endc
