v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=vbp}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vbc}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=ib_lna_a}
C {iopin.sym} -600 -520 0 0 {name=p4 lab=ib_lna_b}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=ib_sub}
C {iopin.sym} -600 -480 0 0 {name=p6 lab=ib_hold}
C {iopin.sym} -600 -460 0 0 {name=p7 lab=ib_trim}
C {iopin.sym} -600 -440 0 0 {name=p8 lab=ib_array}
C {iopin.sym} -600 -420 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -400 0 0 {name=p10 lab=vss}
T {ZONE BIAS LEGS} -600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP_LNA_A L=6 W=1.5 nf=1 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l20 lab=pd_ib_lna_a}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 620 -200 0 0 {name=l23 lab=vdd}
T {1 uA, four units} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MPC_LNA_A L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -20 0 0 {name=l24 lab=ib_lna_a}
C {lab_pin.sym} 620 -80 0 0 {name=l25 lab=pd_ib_lna_a}
C {lab_pin.sym} 580 -50 0 0 {name=l26 lab=vbc}
C {lab_pin.sym} 620 -50 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP_LNA_B L=6 W=1.5 nf=1 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l28 lab=pd_ib_lna_b}
C {lab_pin.sym} 920 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 920 -200 0 0 {name=l31 lab=vdd}
T {1 uA} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=MPC_LNA_B L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -20 0 0 {name=l32 lab=ib_lna_b}
C {lab_pin.sym} 920 -80 0 0 {name=l33 lab=pd_ib_lna_b}
C {lab_pin.sym} 880 -50 0 0 {name=l34 lab=vbc}
C {lab_pin.sym} 920 -50 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP_SUB L=6 W=1.5 nf=1 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l36 lab=pd_ib_sub}
C {lab_pin.sym} 1220 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1220 -200 0 0 {name=l39 lab=vdd}
T {0.5 uA, two units} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=MPC_SUB L=1 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -20 0 0 {name=l40 lab=ib_sub}
C {lab_pin.sym} 1220 -80 0 0 {name=l41 lab=pd_ib_sub}
C {lab_pin.sym} 1180 -50 0 0 {name=l42 lab=vbc}
C {lab_pin.sym} 1220 -50 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP_HOLD L=6 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l52 lab=pd_ib_hold}
C {lab_pin.sym} 1820 -230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1820 -200 0 0 {name=l55 lab=vdd}
T {0.25 uA} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -50 0 0 {name=MPC_HOLD L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -20 0 0 {name=l56 lab=ib_hold}
C {lab_pin.sym} 1820 -80 0 0 {name=l57 lab=pd_ib_hold}
C {lab_pin.sym} 1780 -50 0 0 {name=l58 lab=vbc}
C {lab_pin.sym} 1820 -50 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MP_TRIM L=15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 0 {name=l60 lab=pd_ib_trim}
C {lab_pin.sym} 2120 -230 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2120 -200 0 0 {name=l63 lab=vdd}
T {0.1 uA, unit with L=15} 2140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -50 0 0 {name=MPC_TRIM L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -20 0 0 {name=l64 lab=ib_trim}
C {lab_pin.sym} 2120 -80 0 0 {name=l65 lab=pd_ib_trim}
C {lab_pin.sym} 2080 -50 0 0 {name=l66 lab=vbc}
C {lab_pin.sym} 2120 -50 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP_ARRAY L=6 W=1.5 nf=1 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l68 lab=pd_ib_array}
C {lab_pin.sym} 2420 -230 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 2420 -200 0 0 {name=l71 lab=vdd}
T {1 uA} 2440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -50 0 0 {name=MPC_ARRAY L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -20 0 0 {name=l72 lab=ib_array}
C {lab_pin.sym} 2420 -80 0 0 {name=l73 lab=pd_ib_array}
C {lab_pin.sym} 2380 -50 0 0 {name=l74 lab=vbc}
C {lab_pin.sym} 2420 -50 0 0 {name=l75 lab=vdd}
