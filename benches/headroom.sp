* headroom: array_bias and trim_gm with the array nodes from 0.2 to 0.6 V
* and hold_p over +/-0.35 V about the v_mid that bias_ref gives at the corner
.include benches/lib/sources.spice
vsup vdd 0 dc {vdd}
xiref iref vdd 0 iref_src
xbias iref vbp vbc v_mid ib_ota vdd 0 bias_ref
xlegs vbp vbc ib_lna_a ib_lna_b ib_sub ib_hold ib_trim ib_array vdd 0 zone_bias

* the other bias outputs into fixed voltages near their blocks' diodes
vload_lna_a ib_lna_a 0 dc 0.6
vload_lna_b ib_lna_b 0 dc 0.6
vload_sub ib_sub 0 dc 0.6
vload_ota ib_ota 0 dc 0.6
vload_hold ib_hold 0 dc 0.6

* hold nodes follow v_mid, hold_p offset by vstep
vsens sens 0 dc 0.4
ehold_n hold_n 0 v_mid 0 1
ehold_p hold_p step v_mid 0 1
vstep step 0 dc 0
xarray sens sens ib_array vdd 0 array_bias
xtrim hold_p hold_n sens sens ib_trim vdd 0 trim_gm

.control
set num_threads=1
let point = 0
foreach sens 0.2 0.3 0.4 0.5 0.6
  foreach dhold -0.35 0 0.35
    alter vsens dc = $sens
    alter vstep dc = $dhold
    op
    let point = point + 1
    show m : vds vdsat id > show_{$&point}.txt
    echo "point $&point: sens $sens V, hold difference $dhold V, v_mid $&v(v_mid) V"
  end
end
echo "v_mid_v = $&v(v_mid)"
rusage time
.endc
.end
