* Heron readout, one zone
.subckt heron_zone vdd vss vbp vbc v_mid sens_a sens_b out drive preset cal

* BIAS
xlegs vbp vbc ib_lna_a ib_lna_b ib_sub ib_hold ib_trim ib_array vdd vss zone_bias
xarray sens_a sens_b ib_array vdd vss array_bias

* INSTRUMENTATION AMPLIFIER
xcore sens_a sens_b out_a out_b ib_lna_a ib_lna_b vdd vss lna_core
xsub sub_p sub_n out ib_sub vdd vss subtractor
xsub_fb out_a out_b sub_n sub_p out vref vss sub_fb

* HOLD AND TRIM
xcal drive v_mid preset cal hold_p hold_n sens_a sens_b ib_hold ib_trim vdd vss cal_core

* WIRE LOADS, estimated
cw_out_a out_a vss 20f
cw_out_b out_b vss 20f
cw_sub_p sub_p vss 10f
cw_sub_n sub_n vss 10f
cw_sens_a sens_a vss 30f
cw_sens_b sens_b vss 30f
cw_v_mid v_mid vss 10f
cw_drive drive vss 20f
.ends heron_zone
