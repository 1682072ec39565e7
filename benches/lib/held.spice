* held state for the small-signal benches
* The deck first finds the calibrated point with cal high and the ties open
* (1e18 Ohm), then sets the tie sources to the hold voltages, closes the ties
* to 1 GOhm and drops cal. The 1e12 H keeps the ties out of the signal band.
vpreset preset 0 dc 0
vcal cal 0 dc {vdd}
vtie_p tie_p 0 dc 0
rtie_p tie_p tie_pl 1e18 noisy=0
ltie_p tie_pl xdut.xzone.hold_p 1e12
vtie_n tie_n 0 dc 0
rtie_n tie_n tie_nl 1e18 noisy=0
ltie_n tie_nl xdut.xzone.hold_n 1e12
