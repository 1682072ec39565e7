v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=v_mid}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=preset}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=cal}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=hold_p}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=hold_n}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=fix_a}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=fix_b}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ib_ota}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ib_hold}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=ib_trim}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
C {cal_ota.sym} 0 -300 0 0 {name=xota}
C {lab_pin.sym} -80 -320 0 0 {name=l1 lab=out}
C {lab_pin.sym} -80 -300 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 80 -320 0 1 {name=l3 lab=ota_out}
C {lab_pin.sym} -80 -280 0 0 {name=l4 lab=ib_ota}
C {lab_pin.sym} 0 -400 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -200 0 0 {name=l6 lab=vss}
C {cal_hold.sym} 300 0 0 0 {name=xhold}
C {lab_pin.sym} 220 -40 0 0 {name=l7 lab=ota_out}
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
T {cal_ota drives cal_hold, whose hold nodes set trim_gm} 0 200 0 0 0.2 0.2 {}
