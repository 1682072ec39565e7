* heron_seq in Icarus through d_cosim, outputs buffered onto the analog pins
* clk and rst_n are analog sources of the deck; quiet and interval are held low.
* The input bridge has one threshold: a band between two would pass an unknown
* state on each edge, which Verilog takes as a second posedge.
.subckt seq_logic clk_in rst_in preset cal vdd vss
aadc [clk_in rst_in vss vss vss vss] [clk rst_n quiet int2 int1 int0] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
aseq [clk rst_n quiet int2 int1 int0] [preset_d cal_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heron_seq.vvp"]
adac [preset_d cal_d] [preset_a cal_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
xbuf_preset preset_a vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xbuf_cal cal_a vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
.ends seq_logic

* heron_seq with quiet and interval from the deck, ready buffered out as well
.subckt seq_recal clk_in rst_in quiet_in int2_in int1_in int0_in preset cal ready vdd vss
aadc [clk_in rst_in quiet_in int2_in int1_in int0_in] [clk rst_n quiet int2 int1 int0] recal_in
.model recal_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
aseq [clk rst_n quiet int2 int1 int0] [preset_d cal_d ready_d] recal_rtl
.model recal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heron_seq.vvp"]
adac [preset_d cal_d ready_d] [preset_a cal_a ready_a] recal_out
.model recal_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
xbuf_preset preset_a vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xbuf_cal cal_a vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xbuf_ready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
.ends seq_recal
