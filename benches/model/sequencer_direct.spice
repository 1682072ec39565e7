* heron_seq in Icarus through d_cosim for the model decks
* The dac_bridge drives preset, cal and ready directly, since the model reads
* them as voltages. The sky130_fd_sc_hd__buf_2 cells that buffer them in
* benches/lib/sequencer.spice cost two thirds of a model record's CPU time.
* As there, the input bridge has a single threshold, because a band would pass
* an unknown state on each edge, which Verilog takes as a second posedge.
.subckt seq_model clk_in rst_in quiet_in int2_in int1_in int0_in preset cal ready vdd vss
aadc [clk_in rst_in quiet_in int2_in int1_in int0_in] [clk rst_n quiet int2 int1 int0] model_seq_in
.model model_seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
aseq [clk rst_n quiet int2 int1 int0] [preset_d cal_d ready_d] model_seq_rtl
.model model_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heron_seq.vvp"]
adac [preset_d cal_d ready_d] [preset cal ready] model_seq_out
.model model_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
.ends seq_model
