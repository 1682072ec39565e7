* Heron readout, core shared by the zones
.subckt shared_core vdd vss iref vref in drive v_mid vbp vbc enable

* BIAS REFERENCE
xref iref vbp vbc v_mid ib_ota vdd vss bias_ref

* CALIBRATION AMPLIFIER
* The leg is cut outside CAL, so cal_ota draws nothing in hold; the switch
* sits on the NMOS side, where its gate at vdd leaves it more than 1 V of
* overdrive at 1.62 V.
xleg ib_ota enable ib_ota_on vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xota in vref drive ib_ota_on vdd vss cal_ota

* WIRE LOADS, estimated
cw_ib_ota ib_ota vss 5f
.ends shared_core
