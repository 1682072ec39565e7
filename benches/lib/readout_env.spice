* readout with its arrays, references and load
* The deck drives vsrc, temp_a, temp_b, preset and cal.
.include benches/lib/tmos.spice
.include benches/lib/sources.spice
.include netlist/heron_readout.spice

xsupply vsrc vdd 0 supply
xdut vdd 0 iref vref sens_a sens_b out preset cal heron_readout
xsens_a sens_a temp_a 0 tmos
xsens_b sens_b temp_b 0 tmos
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
cload out 0 10p
