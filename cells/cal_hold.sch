v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=v_mid}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=preset}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=cal}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=hold_p}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=hold_n}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
T {BIAS AND REPLICA} -200 -80 0 0 0.4 0.4 {}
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
T {units identical to cal_ota bias} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {flip, as in cal_ota} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {as in cal_ota} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=20 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=replica}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {replica of the cal_ota standing current} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=replica}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=replica}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {replica of the cal_ota diode load} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=sink_a}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=enable_a}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {half a unit, 62 nA clamp} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=sink_b}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=enable_b}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {half a unit, 62 nA clamp} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=enable_a}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=cal}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {sink off in hold} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=enable_b}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {sink off in hold} 340 180 0 0 0.2 0.2 {}
T {CLASS-AB INPUT} -200 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M11 L=4 W=40 nf=10 mult=1 ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=in}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=sink_a}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {follower, W/L 100 x M12, L=4 keeps the ratio over corners} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M12 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l45 lab=push}
C {lab_pin.sym} 280 400 0 0 {name=l46 lab=replica}
C {lab_pin.sym} 320 430 0 0 {name=l47 lab=sink_a}
C {lab_pin.sym} 320 400 0 0 {name=l48 lab=vss}
T {W/L 1/100 of M11, so about 1/101 of the sink at balance} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M13 L=4 W=40 nf=10 mult=1 ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=replica}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=sink_b}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=vss}
T {same pair, inputs swapped} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M14 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l53 lab=pull}
C {lab_pin.sym} 880 400 0 0 {name=l54 lab=in}
C {lab_pin.sym} 920 430 0 0 {name=l55 lab=sink_b}
C {lab_pin.sym} 920 400 0 0 {name=l56 lab=vss}
T {NMOS on both sides, so balance sits at in = replica} 940 380 0 0 0.2 0.2 {}
T {DIVIDING OUTPUT MIRRORS} -200 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M15 L=4 W=40 nf=10 mult=1 ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=push}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=push}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
T {push diode, regular Vt keeps it off the leakage floor at pA} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M16 L=20 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l61 lab=ota}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=push}
C {lab_pin.sym} 320 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l64 lab=vdd}
T {divides by 66.7 (W/L 10 against 0.15), sets the loop crossover} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M17 L=4 W=40 nf=10 mult=1 ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l65 lab=pull}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=pull}
C {lab_pin.sym} 620 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l68 lab=vdd}
T {pull diode, matched to M15} 640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M18 L=20 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l69 lab=pull_low}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=pull}
C {lab_pin.sym} 920 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=vdd}
T {matched to M16} 940 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M19 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=pull_low}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=pull_low}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=vss}
T {flip at a few pA} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M20 L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=ota}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=pull_low}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=vss}
T {1:1, L=20 against DIBL} 1540 580 0 0 0.2 0.2 {}
T {SWITCH LOGIC} -200 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M21n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=cal_b}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=cal}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vss}
T {minimum logic size} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M21p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l85 lab=cal_b}
C {lab_pin.sym} 280 800 0 0 {name=l86 lab=cal}
C {lab_pin.sym} 320 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l88 lab=vdd}
T {twice the NMOS width for even edges} 340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M22a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l89 lab=sw_b}
C {lab_pin.sym} 580 800 0 0 {name=l90 lab=preset}
C {lab_pin.sym} 620 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l92 lab=vss}
T {nor of preset and cal} 640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M22b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l93 lab=sw_b}
C {lab_pin.sym} 880 800 0 0 {name=l94 lab=cal}
C {lab_pin.sym} 920 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l96 lab=vss}
T {minimum logic size} 940 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M22c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l97 lab=nor_mid}
C {lab_pin.sym} 1180 800 0 0 {name=l98 lab=preset}
C {lab_pin.sym} 1220 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l100 lab=vdd}
T {series pair, logic size} 1240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M22d L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l101 lab=sw_b}
C {lab_pin.sym} 1480 800 0 0 {name=l102 lab=cal}
C {lab_pin.sym} 1520 770 0 0 {name=l103 lab=nor_mid}
C {lab_pin.sym} 1520 800 0 0 {name=l104 lab=vdd}
T {series pair, logic size} 1540 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M23n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l105 lab=sw}
C {lab_pin.sym} 1780 800 0 0 {name=l106 lab=sw_b}
C {lab_pin.sym} 1820 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l108 lab=vss}
T {minimum logic size} 1840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=M23p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l109 lab=sw}
C {lab_pin.sym} 2080 800 0 0 {name=l110 lab=sw_b}
C {lab_pin.sym} 2120 770 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l112 lab=vdd}
T {twice the NMOS width for even edges} 2140 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M24n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l113 lab=preset_b}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=preset}
C {lab_pin.sym} 20 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l116 lab=vss}
T {minimum logic size} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M24p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l117 lab=preset_b}
C {lab_pin.sym} 280 1000 0 0 {name=l118 lab=preset}
C {lab_pin.sym} 320 970 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l120 lab=vdd}
T {twice the NMOS width for even edges} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M25a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l121 lab=park}
C {lab_pin.sym} 580 1000 0 0 {name=l122 lab=preset_b}
C {lab_pin.sym} 620 1030 0 0 {name=l123 lab=nand_mid}
C {lab_pin.sym} 620 1000 0 0 {name=l124 lab=vss}
T {nand of preset_b and sw, parks the tee only after sw opens} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M25b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l125 lab=nand_mid}
C {lab_pin.sym} 880 1000 0 0 {name=l126 lab=sw}
C {lab_pin.sym} 920 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l128 lab=vss}
T {series pair, logic size} 940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M25c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l129 lab=park}
C {lab_pin.sym} 1180 1000 0 0 {name=l130 lab=preset_b}
C {lab_pin.sym} 1220 970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l132 lab=vdd}
T {logic size} 1240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M25d L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l133 lab=park}
C {lab_pin.sym} 1480 1000 0 0 {name=l134 lab=sw}
C {lab_pin.sym} 1520 970 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1520 1000 0 0 {name=l136 lab=vdd}
T {logic size} 1540 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M26n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l137 lab=park_b}
C {lab_pin.sym} 1780 1000 0 0 {name=l138 lab=park}
C {lab_pin.sym} 1820 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l140 lab=vss}
T {minimum logic size} 1840 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=M26p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l141 lab=park_b}
C {lab_pin.sym} 2080 1000 0 0 {name=l142 lab=park}
C {lab_pin.sym} 2120 970 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 1000 0 0 {name=l144 lab=vdd}
T {twice the NMOS width for even edges} 2140 980 0 0 0.2 0.2 {}
T {T-SWITCHES AND HOLD CAPACITORS} -200 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M27n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=ota}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=cal}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=tee_p}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vss}
T {minimum size for small junctions} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M27p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l149 lab=ota}
C {lab_pin.sym} 280 1200 0 0 {name=l150 lab=cal_b}
C {lab_pin.sym} 320 1170 0 0 {name=l151 lab=tee_p}
C {lab_pin.sym} 320 1200 0 0 {name=l152 lab=vdd}
T {minimum size, matches the NMOS junction} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M28n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l153 lab=v_mid}
C {lab_pin.sym} 580 1200 0 0 {name=l154 lab=park}
C {lab_pin.sym} 620 1230 0 0 {name=l155 lab=tee_p}
C {lab_pin.sym} 620 1200 0 0 {name=l156 lab=vss}
T {parks the tee on v_mid} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M28p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l157 lab=v_mid}
C {lab_pin.sym} 880 1200 0 0 {name=l158 lab=park_b}
C {lab_pin.sym} 920 1170 0 0 {name=l159 lab=tee_p}
C {lab_pin.sym} 920 1200 0 0 {name=l160 lab=vdd}
T {minimum size, matches the NMOS junction} 940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M29n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l161 lab=tee_p}
C {lab_pin.sym} 1180 1200 0 0 {name=l162 lab=sw}
C {lab_pin.sym} 1220 1230 0 0 {name=l163 lab=hold_p}
C {lab_pin.sym} 1220 1200 0 0 {name=l164 lab=vss}
T {hold switch} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M29p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l165 lab=tee_p}
C {lab_pin.sym} 1480 1200 0 0 {name=l166 lab=sw_b}
C {lab_pin.sym} 1520 1170 0 0 {name=l167 lab=hold_p}
C {lab_pin.sym} 1520 1200 0 0 {name=l168 lab=vdd}
T {minimum size, matches the NMOS junction} 1540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M30n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l169 lab=v_mid}
C {lab_pin.sym} 1780 1200 0 0 {name=l170 lab=cal}
C {lab_pin.sym} 1820 1230 0 0 {name=l171 lab=tee_n}
C {lab_pin.sym} 1820 1200 0 0 {name=l172 lab=vss}
T {dummy of the OTA switch} 1840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=M30p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l173 lab=v_mid}
C {lab_pin.sym} 2080 1200 0 0 {name=l174 lab=cal_b}
C {lab_pin.sym} 2120 1170 0 0 {name=l175 lab=tee_n}
C {lab_pin.sym} 2120 1200 0 0 {name=l176 lab=vdd}
T {minimum size, matches the NMOS junction} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M31n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l177 lab=v_mid}
C {lab_pin.sym} -20 1400 0 0 {name=l178 lab=park}
C {lab_pin.sym} 20 1430 0 0 {name=l179 lab=tee_n}
C {lab_pin.sym} 20 1400 0 0 {name=l180 lab=vss}
T {matched to the hold_p side} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M31p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1430 0 0 {name=l181 lab=v_mid}
C {lab_pin.sym} 280 1400 0 0 {name=l182 lab=park_b}
C {lab_pin.sym} 320 1370 0 0 {name=l183 lab=tee_n}
C {lab_pin.sym} 320 1400 0 0 {name=l184 lab=vdd}
T {minimum size, matches the NMOS junction} 340 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M32n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l185 lab=tee_n}
C {lab_pin.sym} 580 1400 0 0 {name=l186 lab=sw}
C {lab_pin.sym} 620 1430 0 0 {name=l187 lab=hold_n}
C {lab_pin.sym} 620 1400 0 0 {name=l188 lab=vss}
T {hold switch, matched to hold_p} 640 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=M32p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l189 lab=tee_n}
C {lab_pin.sym} 880 1400 0 0 {name=l190 lab=sw_b}
C {lab_pin.sym} 920 1370 0 0 {name=l191 lab=hold_n}
C {lab_pin.sym} 920 1400 0 0 {name=l192 lab=vdd}
T {minimum size, matches the NMOS junction} 940 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l193 lab=hold_p}
C {lab_pin.sym} 1200 1430 0 0 {name=l194 lab=vss}
T {C_H 20 pF} 1230 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l195 lab=hold_n}
C {lab_pin.sym} 1500 1430 0 0 {name=l196 lab=vss}
T {matched dummy 20 pF} 1530 1380 0 0 0.2 0.2 {}
