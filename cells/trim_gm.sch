v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=hold_p}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=hold_n}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=fix_a}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=fix_b}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {BIAS} -200 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=20 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for 0.1 uA, four 4/20 fingers} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=20 W=20 nf=5 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=src_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {tail p, five fingers against the four of M1 for 125 nA, wide for low flicker and vdsat} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=20 W=20 nf=5 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=src_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {tail n, as tail p} 640 -20 0 0 0.2 0.2 {}
T {DEGENERATED PAIR} -200 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5 L=4 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=drain_p}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=hold_p}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=src_p}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {lvt keeps the tail in saturation at low hold} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M6 L=4 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=drain_n}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=hold_n}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=src_n}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
T {matched to M5} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=R1 L=304 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l25 lab=src_p}
C {lab_pin.sym} 600 230 0 0 {name=l26 lab=deg1}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=vss}
T {six in series, 0.8 of the first R, so G_T follows the tails up by 1.25} 630 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 200 0 0 {name=R2 L=304 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l28 lab=deg1}
C {lab_pin.sym} 900 230 0 0 {name=l29 lab=deg2}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=vss}
T {series segment} 930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 200 0 0 {name=R3 L=304 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l31 lab=deg2}
C {lab_pin.sym} 1200 230 0 0 {name=l32 lab=deg3}
C {lab_pin.sym} 1180 200 0 0 {name=l33 lab=vss}
T {series segment} 1230 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 200 0 0 {name=R4 L=304 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l34 lab=deg3}
C {lab_pin.sym} 1500 230 0 0 {name=l35 lab=deg4}
C {lab_pin.sym} 1480 200 0 0 {name=l36 lab=vss}
T {series segment} 1530 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 200 0 0 {name=R5 L=304 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l37 lab=deg4}
C {lab_pin.sym} 1800 230 0 0 {name=l38 lab=deg5}
C {lab_pin.sym} 1780 200 0 0 {name=l39 lab=vss}
T {series segment} 1830 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 200 0 0 {name=R6 L=304 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 170 0 0 {name=l40 lab=deg5}
C {lab_pin.sym} 2100 230 0 0 {name=l41 lab=src_n}
C {lab_pin.sym} 2080 200 0 0 {name=l42 lab=vss}
T {series segment} 2130 180 0 0 0.2 0.2 {}
T {PMOS MIRRORS} -200 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M7 L=8 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=drain_p}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=drain_p}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=vdd}
T {lvt diode leaves drain headroom for M5 at 1.62 V} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M8 L=8 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l47 lab=fix_a}
C {lab_pin.sym} 280 400 0 0 {name=l48 lab=drain_p}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l50 lab=vdd}
T {1:1 into array A, L=8 for output resistance} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M9 L=8 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=drain_n}
C {lab_pin.sym} 580 400 0 0 {name=l52 lab=drain_n}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l54 lab=vdd}
T {side n diode, mirrored into array B by M13} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=M11 L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l55 lab=fix_b}
C {lab_pin.sym} 880 400 0 0 {name=l56 lab=drain_p}
C {lab_pin.sym} 920 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l58 lab=vdd}
T {one finger: half of side p into array B} 940 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M13 L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=fix_b}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=drain_n}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l62 lab=vdd}
T {half of side n: the tails sum to twice I_ped, so fix_b stays at I_ped with no sink of its own} 1240 380 0 0 0.2 0.2 {}
