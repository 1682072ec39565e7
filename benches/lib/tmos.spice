* TMOS array, bench model
* Heating lowers the threshold by 1 mV/C. The shift is applied as a noiseless
* source between drain and gate of the diode-connected array, so the signal
* current is gm * 1 mV/C * dT and the device keeps its own noise.
* temp carries the pixel temperature rise, 1 V per kelvin.
.subckt tmos sens temp vss
Vamm sens drain dc 0
Eshift gate drain temp vss 1m
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8 L=12.6 W=630 nf=90 ad=182.7 as=182.7 pd=1293 ps=1293
.ends tmos

* pixel thermal pole, 88 ms; power is given in kelvin of settled rise
.subckt pixel power temp vss
Rth power temp 88k noisy=0
Cth temp vss 1u
.ends pixel
