v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=iref}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vbp}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=vbc}
C {iopin.sym} -600 -520 0 0 {name=p4 lab=v_mid}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=ib_ota}
C {iopin.sym} -600 -480 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p7 lab=vss}
T {BIAS REFERENCE} -600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN0 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {iref diode} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l5 lab=vbc}
C {lab_pin.sym} 320 330 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 320 300 0 0 {name=l8 lab=vss}
T {1:1 sink, W/L=2 for low vdsat} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP0 L=6 W=1.5 nf=1 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=pd0}
C {lab_pin.sym} 20 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
T {four units of 1.5/6, 0.27 V overdrive; unit copies suit a bias} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MPC0 L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -20 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 -80 0 0 {name=l14 lab=pd0}
C {lab_pin.sym} -20 -50 0 0 {name=l15 lab=vbc}
C {lab_pin.sym} 20 -50 0 0 {name=l16 lab=vdd}
T {cascode} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -50 0 0 {name=R0 L=205 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -80 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 300 -20 0 0 {name=l18 lab=vbc}
C {lab_pin.sym} 280 -50 0 0 {name=l19 lab=vss}
T {205 kOhm sets the mirror Vds} 320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MP_OTA L=6 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=l44 lab=pd_ib_ota}
C {lab_pin.sym} 1520 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1520 -200 0 0 {name=l47 lab=vdd}
T {0.25 uA, one unit} 1540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=MPC_OTA L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -20 0 0 {name=l48 lab=ib_ota}
C {lab_pin.sym} 1520 -80 0 0 {name=l49 lab=pd_ib_ota}
C {lab_pin.sym} 1480 -50 0 0 {name=l50 lab=vbc}
C {lab_pin.sym} 1520 -50 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MP_MID L=6 W=1.5 nf=1 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -170 0 0 {name=l76 lab=pd_v_mid}
C {lab_pin.sym} 2720 -230 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2680 -200 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 2720 -200 0 0 {name=l79 lab=vdd}
T {1 uA into R1} 2740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -50 0 0 {name=MPC_MID L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -20 0 0 {name=l80 lab=v_mid}
C {lab_pin.sym} 2720 -80 0 0 {name=l81 lab=pd_v_mid}
C {lab_pin.sym} 2680 -50 0 0 {name=l82 lab=vbc}
C {lab_pin.sym} 2720 -50 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 200 0 0 {name=R1 L=892 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 0 {name=l84 lab=v_mid}
C {lab_pin.sym} 3000 230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2980 200 0 0 {name=l86 lab=vss}
T {890 kOhm: v_mid = 0.9 V at tt} 3020 180 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 300 470 0 0 {name=l87 lab=vbc}
C {lab_pin.sym} 300 530 0 0 {name=l88 lab=vss}
T {wire load} 320 480 0 0 0.2 0.2 {}
C {capa.sym} 500 500 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 500 470 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 500 530 0 0 {name=l90 lab=vss}
T {wire load} 520 480 0 0 0.2 0.2 {}
C {capa.sym} 700 500 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 700 470 0 0 {name=l91 lab=v_mid}
C {lab_pin.sym} 700 530 0 0 {name=l92 lab=vss}
T {wire load} 720 480 0 0 0.2 0.2 {}

