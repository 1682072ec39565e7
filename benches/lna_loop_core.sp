lna_loop_core: loop gain of both low-noise op-amps on the drawn core, broken at the follower outputs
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

* DRAWN CORE
* The loop variant of lna_core, whose out wires are cut between each
* follower (out) and the top of the string (ret). Extraction gives its own
* inner loads.
xcore sens_a sens_b drive_a drive_b out_a out_b ib_a ib_b vdd 0 lna_core_loop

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

* WIRE LOADS, top level
Cw_out_a out_a 0 20f
Cw_out_b out_b 0 20f
Cw_sens_a sens_a 0 30f
Cw_sens_b sens_b 0 30f

.include benches/lib/lna_loop_control.spice

.end
