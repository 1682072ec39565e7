* Heron readout, top level: one zone beside the shared core
.include netlist/heron_zone.spice
.include netlist/shared_core.spice

.subckt heron_readout vdd vss iref vref sens_a sens_b out preset cal
xzone vdd vss vbp vbc v_mid vref sens_a sens_b out drive preset cal heron_zone
xshared vdd vss iref vref out drive v_mid vbp vbc cal shared_core

* WIRE LOADS, estimated
cw_vbp vbp vss 10f
cw_vbc vbc vss 5f
.ends heron_readout
