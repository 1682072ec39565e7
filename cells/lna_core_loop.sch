v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp_a}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=inp_b}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=out_a}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=out_b}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ret_a}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ret_b}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ibias_a}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ibias_b}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
C {lna.sym} 0 -200 0 0 {name=xlna_a}
C {lab_pin.sym} -80 -240 0 0 {name=l1 lab=inp_a}
C {lab_pin.sym} -80 -160 0 0 {name=l2 lab=fb_a}
C {lab_pin.sym} -80 -200 0 0 {name=l3 lab=ibias_a}
C {lab_pin.sym} 80 -200 0 1 {name=l4 lab=out_a}
C {lab_pin.sym} 0 -270 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -130 0 0 {name=l6 lab=vss}
C {lna.sym} 0 200 0 0 {name=xlna_b}
C {lab_pin.sym} -80 160 0 0 {name=l7 lab=inp_b}
C {lab_pin.sym} -80 240 0 0 {name=l8 lab=fb_b}
C {lab_pin.sym} -80 200 0 0 {name=l9 lab=ibias_b}
C {lab_pin.sym} 80 200 0 1 {name=l10 lab=out_b}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 0 270 0 0 {name=l12 lab=vss}
C {lna_fb.sym} 400 0 0 0 {name=xlna_fb}
C {lab_pin.sym} 320 -40 0 0 {name=l13 lab=ret_a}
C {lab_pin.sym} 320 40 0 0 {name=l14 lab=fb_a}
C {lab_pin.sym} 480 40 0 1 {name=l15 lab=fb_b}
C {lab_pin.sym} 480 -40 0 1 {name=l16 lab=ret_b}
C {lab_pin.sym} 400 80 0 0 {name=l17 lab=vss}
T {shared R2 between the two feedback nodes} 320 100 0 0 0.2 0.2 {}
T {loop variant: each follower output leaves as out, the string's top returns as ret} 320 130 0 0 0.2 0.2 {}
