* shared core with a resistor on vdd outside any block
.subckt shared_core vdd vss iref vref in drive v_mid vbp vbc enable
xref iref vbp vbc v_mid ib_ota vdd vss bias_ref
xleg ib_ota enable ib_ota_on vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
xota in vref drive ib_ota_on vdd vss cal_ota
rleak vdd vss 1meg
.ends shared_core
