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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=16 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 uA diode, L=16 for matching} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB1 L=16 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {1:1 to the PMOS flip} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MB2 L=10 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 420 -430 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vdd}
T {PMOS bias diode, W/L near 1} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MT L=10 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 620 -430 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
T {tail 1 uA, W/L=1 keeps Vdsat near 0.15 V} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M1 L=19 W=115 nf=20 mult=1 ad=16.675 as=16.675 pd=120.8 ps=120.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l17 lab=mir}
C {lab_pin.sym} 820 -230 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 780 -200 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=tail}
T {2200 um2 for flicker and offset, LVT so the tail fits at 1.62 V} 840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M2 L=19 W=115 nf=20 mult=1 ad=16.675 as=16.675 pd=120.8 ps=120.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l21 lab=x}
C {lab_pin.sym} 1020 -230 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 980 -200 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=tail}
T {matched to M1, non-inverting side} 1040 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M3 L=20 W=80 nf=16 mult=1 ad=11.6 as=11.6 pd=84.64 ps=84.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l25 lab=mir}
C {lab_pin.sym} 820 230 0 0 {name=l26 lab=deg3}
C {lab_pin.sym} 780 200 0 0 {name=l27 lab=mir}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {1600 um2 of gate for flicker, LVT for headroom} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M4 L=20 W=80 nf=16 mult=1 ad=11.6 as=11.6 pd=84.64 ps=84.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1020 230 0 0 {name=l30 lab=deg4}
C {lab_pin.sym} 980 200 0 0 {name=l31 lab=mir}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
T {matched to M3} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 400 0 0 {name=R2 L=488 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=deg3}
C {lab_pin.sym} 820 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l35 lab=vss}
T {degeneration, 0.12 V drop cuts the mirror noise gain} 830 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1020 400 0 0 {name=R3 L=488 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 370 0 0 {name=l36 lab=deg4}
C {lab_pin.sym} 1020 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1000 400 0 0 {name=l38 lab=vss}
T {matched to R2} 1030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M5 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l39 lab=y}
C {lab_pin.sym} 1420 230 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1420 200 0 0 {name=l42 lab=vss}
T {LVT keeps x low, so the pair drain has headroom} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M6 L=10 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l43 lab=y}
C {lab_pin.sym} 1420 -430 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 1420 -400 0 0 {name=l46 lab=vdd}
T {gain stage load 1 uA} 1440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 0 {name=l47 lab=x}
C {lab_pin.sym} 1600 -70 0 0 {name=l48 lab=comp}
T {5 pF Miller, GBW near 120 kHz} 1630 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 200 0 0 {name=R1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l49 lab=comp}
C {lab_pin.sym} 1600 230 0 0 {name=l50 lab=y}
C {lab_pin.sym} 1580 200 0 0 {name=l51 lab=vss}
T {250k, left-half-plane zero near the crossover} 1610 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=M7 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 2020 -370 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1980 -400 0 0 {name=l54 lab=y}
C {lab_pin.sym} 2020 -400 0 0 {name=l55 lab=vss}
T {LVT follower keeps y below vdd at slow_cold} 2040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M8 L=16 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l56 lab=out}
C {lab_pin.sym} 2020 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 2020 200 0 0 {name=l59 lab=vss}
T {2 uA sink, absorbs the load current} 2040 240 0 0 0.2 0.2 {}
