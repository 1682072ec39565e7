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
* The top-level wire (20 fF on out, 30 fF on sens) plus what Magic extracts
* inside lna_core (42 fF on out, 113 fF on each fb bus, 120 fF on inp).
Cw_out_a out_a 0 62f
Cw_out_b out_b 0 62f
Cw_fb_a fb_a 0 113f
Cw_fb_b fb_b 0 113f
Cw_sens_a sens_a 0 150f
Cw_sens_b sens_b 0 150f

* INNER WIRE LOADS
* The lna leaf carries none, because extraction gives the drawn core its own.
* These are the values that Magic extracts from lna_core (the tail carries
* the pair's n-well).
Cw_a_x xlna_a.x 0 330f
Cw_a_y xlna_a.y 0 23f
Cw_a_tail xlna_a.tail 0 1.33p
Cw_a_mir xlna_a.mir 0 147f
Cw_a_deg3 xlna_a.deg3 0 55f
Cw_a_deg4 xlna_a.deg4 0 52f
Cw_a_pbias xlna_a.pbias 0 42f
Cw_b_x xlna_b.x 0 330f
Cw_b_y xlna_b.y 0 23f
Cw_b_tail xlna_b.tail 0 1.33p
Cw_b_mir xlna_b.mir 0 147f
Cw_b_deg3 xlna_b.deg3 0 55f
Cw_b_deg4 xlna_b.deg4 0 52f
Cw_b_pbias xlna_b.pbias 0 42f

.include benches/lib/lna_loop_control.spice

.end
