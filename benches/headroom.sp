* headroom: array_bias and trim_gm with the array nodes from 0.2 to 0.6 V
* and the hold difference over the trim range; margins from the post script
.param v_mid=0.9
vsup vdd 0 dc {vdd}
iarray 0 ib_array dc 1u
itrim 0 ib_trim dc 100n
vsens sens 0 dc 0.4
vhold_n hold_n 0 dc {v_mid}
vhold_p hold_p 0 dc {v_mid}
xarray sens sens ib_array vdd 0 array_bias
xtrim hold_p hold_n sens sens ib_trim vdd 0 trim_gm

.control
set num_threads=1
let point = 0
foreach sens 0.2 0.3 0.4 0.5 0.6
  foreach dhold -0.3 0 0.3
    alter vsens dc = $sens
    let hold = 0.9 + $dhold
    alter vhold_p dc = $&hold
    op
    let point = point + 1
    show m : vds vdsat id > show_{$&point}.txt
    echo "point $&point: sens $sens V, hold difference $dhold V"
  end
end
.endc
.end
