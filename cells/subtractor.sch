v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {ibias 0.5 uA terminates here, L=4 for mirror match} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=M2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 340 430 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 340 400 0 0 {name=l8 lab=vss}
T {copies ibias into the PMOS bias diode} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 340 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
T {PMOS bias diode, 0.5 uA} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 660 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 660 0 0 0 {name=l16 lab=vdd}
T {tail 0.5 uA, 1:1 with M3} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 200 0 0 {name=M5 L=8 W=20 nf=4 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 660 170 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 620 200 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 660 200 0 0 {name=l20 lab=tail}
T {low Vt for slow_cold headroom, 160 um2 for flicker} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 200 0 0 {name=M6 L=8 W=20 nf=4 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 980 170 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 940 200 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 980 200 0 0 {name=l24 lab=tail}
T {matched to M5} 900 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 400 0 0 {name=M7 L=20 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 660 430 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 660 400 0 0 {name=l28 lab=vss}
T {low Vt for pair headroom, 100 um2 for flicker} 580 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 400 0 0 {name=M8 L=20 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 980 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 940 400 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 980 400 0 0 {name=l32 lab=vss}
T {matched to M7} 900 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M9 L=2 W=4 nf=2 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1300 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=vdd}
T {1 uA load, two fingers of M3} 1220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 400 0 0 {name=M10 L=8 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1300 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1260 400 0 0 {name=l39 lab=x1}
C {lab_pin.sym} 1300 400 0 0 {name=l40 lab=vss}
T {W/L 4x M8 at 4x its current keeps x1 near d1} 1220 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 1600 230 0 0 {name=l42 lab=out}
T {Cc 1 pF, loop crossover near 28 kHz in gain 21} 1620 180 0 0 0.2 0.2 {}
C {capa.sym} 2020 400 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 2020 370 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 2020 430 0 0 {name=l44 lab=vss}
T {wire load} 2030 390 0 0 0.2 0.2 {}
C {capa.sym} 2120 400 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 2120 370 0 0 {name=l45 lab=out}
C {lab_pin.sym} 2120 430 0 0 {name=l46 lab=vss}
T {wire load} 2130 390 0 0 0.2 0.2 {}
C {capa.sym} 2220 400 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2220 370 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 2220 430 0 0 {name=l48 lab=vss}
T {wire load} 2230 390 0 0 0.2 0.2 {}
