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
T {BIAS} -200 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode, two units of 0.125 uA} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {identical units keep the ratios} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {tail, two units for 0.25 uA} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {second tail unit} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M15 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {one unit, 0.125 uA for the load} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M16 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {flip to PMOS} 1540 -20 0 0 0.2 0.2 {}
T {INPUT PAIR} -200 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=4 W=16 nf=4 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=drain_p}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {64 um2 each for offset} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=4 W=16 nf=4 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=drain_n}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
T {matched to M5} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M7 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=drain_p}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=drain_p}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
T {lvt diode keeps M5 saturated at 1.62 V} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M8 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=drain_n}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=drain_n}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vdd}
T {160 um2 for mirror matching} 940 180 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS AND LOAD} -200 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M9 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l41 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=drain_p}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {1:1 from side p} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M10 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l45 lab=mirror}
C {lab_pin.sym} 280 400 0 0 {name=l46 lab=drain_n}
C {lab_pin.sym} 320 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l48 lab=vdd}
T {1:1 from side n} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M11 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=mirror}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=vss}
T {NMOS mirror diode} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M12 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l53 lab=out}
C {lab_pin.sym} 880 400 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 920 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l56 lab=vss}
T {sinks side n at out} 940 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M13 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 1220 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vdd}
T {standing 0.125 uA into the load} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M14 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=out}
C {lab_pin.sym} 1520 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l64 lab=vss}
T {diode load, low W/L sets the gain near 3, replica in cal_hold} 1540 380 0 0 0.2 0.2 {}
T {WIRE LOADS} -200 560 0 0 0.4 0.4 {}
C {capa.sym} 0 640 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 610 0 0 {name=lw1a lab=tail}
C {lab_pin.sym} 0 670 0 0 {name=lw1b lab=vss}
C {capa.sym} 200 640 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 200 610 0 0 {name=lw2a lab=drain_p}
C {lab_pin.sym} 200 670 0 0 {name=lw2b lab=vss}
C {capa.sym} 400 640 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 400 610 0 0 {name=lw3a lab=drain_n}
C {lab_pin.sym} 400 670 0 0 {name=lw3b lab=vss}
C {capa.sym} 600 640 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 600 610 0 0 {name=lw4a lab=mirror}
C {lab_pin.sym} 600 670 0 0 {name=lw4b lab=vss}
C {capa.sym} 800 640 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 800 610 0 0 {name=lw5a lab=pbias}
C {lab_pin.sym} 800 670 0 0 {name=lw5b lab=vss}
T {estimated until shared_core is drawn} -200 700 0 0 0.2 0.2 {}
