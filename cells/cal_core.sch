v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=drive}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=v_mid}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=preset}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=cal}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=hold_p}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=hold_n}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=fix_a}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=fix_b}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ib_hold}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ib_trim}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {cal_hold.sym} 300 0 0 0 {name=xhold}
C {lab_pin.sym} 220 -40 0 0 {name=l7 lab=drive}
C {lab_pin.sym} 220 -20 0 0 {name=l8 lab=v_mid}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=preset}
C {lab_pin.sym} 220 20 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 380 -40 0 1 {name=l11 lab=hold_p}
C {lab_pin.sym} 380 -20 0 1 {name=l12 lab=hold_n}
C {lab_pin.sym} 220 40 0 0 {name=l13 lab=ib_hold}
C {lab_pin.sym} 300 -140 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 300 140 0 0 {name=l15 lab=vss}
C {trim_gm.sym} 700 0 0 0 {name=xtrim}
C {lab_pin.sym} 620 -20 0 0 {name=l16 lab=hold_p}
C {lab_pin.sym} 620 0 0 0 {name=l17 lab=hold_n}
C {lab_pin.sym} 780 -20 0 1 {name=l18 lab=fix_a}
C {lab_pin.sym} 780 0 0 1 {name=l19 lab=fix_b}
C {lab_pin.sym} 620 20 0 0 {name=l20 lab=ib_trim}
C {lab_pin.sym} 700 -100 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 700 100 0 0 {name=l22 lab=vss}
T {drive from the shared cal_ota into cal_hold, whose hold nodes set trim_gm} 0 200 0 0 0.2 0.2 {}
