* Heron readout, top level
.subckt heron_readout vdd vss iref vref sens_a sens_b out preset cal

* BIAS
xbias iref ib_lna_a ib_lna_b ib_sub ib_ota ib_hold ib_trim ib_array v_mid vdd vss bias_gen
xarray sens_a sens_b ib_array vdd vss array_bias

* INSTRUMENTATION AMPLIFIER
xcore sens_a sens_b out_a out_b ib_lna_a ib_lna_b vdd vss lna_core
xsub sub_p sub_n out ib_sub vdd vss subtractor
xsub_fb out_a out_b sub_n sub_p out vref vss sub_fb

* CALIBRATION LOOP
xota out vref ota_out ib_ota vdd vss cal_ota
xhold ota_out v_mid preset cal hold_p hold_n ib_hold vdd vss cal_hold
xtrim hold_p hold_n sens_a sens_b ib_trim vdd vss trim_gm

* WIRE LOADS, estimated
cw_out_a out_a vss 20f
cw_out_b out_b vss 20f
cw_sub_p sub_p vss 10f
cw_sub_n sub_n vss 10f
cw_ota_out ota_out vss 10f
cw_hold_p hold_p vss 15f
cw_hold_n hold_n vss 15f
cw_sens_a sens_a vss 30f
cw_sens_b sens_b vss 30f
cw_v_mid v_mid vss 10f
.ends heron_readout
