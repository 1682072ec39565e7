v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=sens_a}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=sens_b}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=ibias}
C {iopin.sym} -600 -520 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=vss}
T {ARRAY BIAS} -600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {input diode, W/L=2 for low vdsat} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=nref}
C {lab_pin.sym} 320 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vss}
T {1:1 sink, W/L=2 so it stays saturated at 0.15 V} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP0 L=20 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=pd0}
C {lab_pin.sym} 20 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
T {480 um2 at L=20: flicker and mismatch fall with L, W/L=1.2 keeps the overdrive} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MPC0 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -20 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 -80 0 0 {name=l14 lab=pd0}
C {lab_pin.sym} -20 -50 0 0 {name=l15 lab=nref}
C {lab_pin.sym} 20 -50 0 0 {name=l16 lab=vdd}
T {cascode, wide for small Vgs} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -50 0 0 {name=R0 L=205 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -80 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 300 -20 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 280 -50 0 0 {name=l19 lab=vss}
T {205 kOhm: I*R sets the mirror Vds, leaving MN2 its own margin} 320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPA L=20 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l20 lab=pda}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 620 -200 0 0 {name=l23 lab=vdd}
T {array A source, its flicker goes straight into 1/gm of the array} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MPCA L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -20 0 0 {name=l24 lab=sens_a}
C {lab_pin.sym} 620 -80 0 0 {name=l25 lab=pda}
C {lab_pin.sym} 580 -50 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 620 -50 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPB L=20 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} 920 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 920 -200 0 0 {name=l31 lab=vdd}
T {array B source, drawn beside MPA} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=MPCB L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -20 0 0 {name=l32 lab=sens_b}
C {lab_pin.sym} 920 -80 0 0 {name=l33 lab=pdb}
C {lab_pin.sym} 880 -50 0 0 {name=l34 lab=nref}
C {lab_pin.sym} 920 -50 0 0 {name=l35 lab=vdd}
C {capa.sym} 300 400 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 300 370 0 0 {name=l36 lab=nref}
C {lab_pin.sym} 300 430 0 0 {name=l37 lab=vss}
T {wire load} 320 380 0 0 0.2 0.2 {}
C {capa.sym} 500 400 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 500 370 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 500 430 0 0 {name=l39 lab=vss}
T {wire load} 520 380 0 0 0.2 0.2 {}
