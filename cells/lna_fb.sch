v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=out_a}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=fb_a}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=fb_b}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=out_b}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RD1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {dummy, unit size} 10 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 120 0 0 0 {name=R1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l4 lab=out_a}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=na1}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=vss}
T {R1a unit 5k} 130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 0 0 0 {name=R2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=na1}
C {lab_pin.sym} 240 30 0 0 {name=l8 lab=na2}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=vss}
T {R1a unit 5k} 250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 360 0 0 0 {name=R3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 0 {name=l10 lab=na2}
C {lab_pin.sym} 360 30 0 0 {name=l11 lab=na3}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
T {R1a unit 5k} 370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 0 0 0 {name=R4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l13 lab=na3}
C {lab_pin.sym} 480 30 0 0 {name=l14 lab=na4}
C {lab_pin.sym} 460 0 0 0 {name=l15 lab=vss}
T {R1a unit 5k} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l16 lab=na4}
C {lab_pin.sym} 600 30 0 0 {name=l17 lab=na5}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=vss}
T {R1a unit 5k} 610 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 0 0 0 {name=R6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l19 lab=na5}
C {lab_pin.sym} 720 30 0 0 {name=l20 lab=na6}
C {lab_pin.sym} 700 0 0 0 {name=l21 lab=vss}
T {R1a unit 5k} 730 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 0 0 0 {name=R7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l22 lab=na6}
C {lab_pin.sym} 840 30 0 0 {name=l23 lab=na7}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
T {R1a unit 5k} 850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 0 0 0 {name=R8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l25 lab=na7}
C {lab_pin.sym} 960 30 0 0 {name=l26 lab=na8}
C {lab_pin.sym} 940 0 0 0 {name=l27 lab=vss}
T {R1a unit 5k} 970 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 0 0 0 {name=R9 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l28 lab=na8}
C {lab_pin.sym} 1080 30 0 0 {name=l29 lab=na9}
C {lab_pin.sym} 1060 0 0 0 {name=l30 lab=vss}
T {R1a unit 5k} 1090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R10 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 lab=na9}
C {lab_pin.sym} 1200 30 0 0 {name=l32 lab=na10}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=vss}
T {R1a unit 5k} 1210 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 0 0 0 {name=R11 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l34 lab=na10}
C {lab_pin.sym} 1320 30 0 0 {name=l35 lab=na11}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=vss}
T {R1a unit 5k} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 0 0 0 {name=R12 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l37 lab=na11}
C {lab_pin.sym} 1440 30 0 0 {name=l38 lab=na12}
C {lab_pin.sym} 1420 0 0 0 {name=l39 lab=vss}
T {R1a unit 5k} 1450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 0 0 0 {name=R13 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l40 lab=na12}
C {lab_pin.sym} 1560 30 0 0 {name=l41 lab=na13}
C {lab_pin.sym} 1540 0 0 0 {name=l42 lab=vss}
T {R1a unit 5k} 1570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 0 0 0 {name=R14 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l43 lab=na13}
C {lab_pin.sym} 1680 30 0 0 {name=l44 lab=na14}
C {lab_pin.sym} 1660 0 0 0 {name=l45 lab=vss}
T {R1a unit 5k} 1690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 0 0 0 {name=R15 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l46 lab=na14}
C {lab_pin.sym} 1800 30 0 0 {name=l47 lab=na15}
C {lab_pin.sym} 1780 0 0 0 {name=l48 lab=vss}
T {R1a unit 5k} 1810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1920 0 0 0 {name=R16 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l49 lab=na15}
C {lab_pin.sym} 1920 30 0 0 {name=l50 lab=na16}
C {lab_pin.sym} 1900 0 0 0 {name=l51 lab=vss}
T {R1a unit 5k} 1930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2040 0 0 0 {name=R17 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2040 -30 0 0 {name=l52 lab=na16}
C {lab_pin.sym} 2040 30 0 0 {name=l53 lab=na17}
C {lab_pin.sym} 2020 0 0 0 {name=l54 lab=vss}
T {R1a unit 5k} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2160 0 0 0 {name=R18 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l55 lab=na17}
C {lab_pin.sym} 2160 30 0 0 {name=l56 lab=na18}
C {lab_pin.sym} 2140 0 0 0 {name=l57 lab=vss}
T {R1a unit 5k} 2170 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 0 0 0 {name=R19 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -30 0 0 {name=l58 lab=na18}
C {lab_pin.sym} 2280 30 0 0 {name=l59 lab=na19}
C {lab_pin.sym} 2260 0 0 0 {name=l60 lab=vss}
T {R1a unit 5k} 2290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 0 0 0 {name=R20 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l61 lab=na19}
C {lab_pin.sym} 2400 30 0 0 {name=l62 lab=na20}
C {lab_pin.sym} 2380 0 0 0 {name=l63 lab=vss}
T {R1a unit 5k} 2410 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 0 0 0 {name=R21 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l64 lab=na20}
C {lab_pin.sym} 2520 30 0 0 {name=l65 lab=na21}
C {lab_pin.sym} 2500 0 0 0 {name=l66 lab=vss}
T {R1a unit 5k} 2530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 0 0 0 {name=R22 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2640 -30 0 0 {name=l67 lab=na21}
C {lab_pin.sym} 2640 30 0 0 {name=l68 lab=na22}
C {lab_pin.sym} 2620 0 0 0 {name=l69 lab=vss}
T {R1a unit 5k} 2650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2760 0 0 0 {name=R23 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2760 -30 0 0 {name=l70 lab=na22}
C {lab_pin.sym} 2760 30 0 0 {name=l71 lab=na23}
C {lab_pin.sym} 2740 0 0 0 {name=l72 lab=vss}
T {R1a unit 5k} 2770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2880 0 0 0 {name=R24 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l73 lab=na23}
C {lab_pin.sym} 2880 30 0 0 {name=l74 lab=na24}
C {lab_pin.sym} 2860 0 0 0 {name=l75 lab=vss}
T {R1a unit 5k} 2890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 0 0 0 {name=R25 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l76 lab=na24}
C {lab_pin.sym} 3000 30 0 0 {name=l77 lab=na25}
C {lab_pin.sym} 2980 0 0 0 {name=l78 lab=vss}
T {R1a unit 5k} 3010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R26 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l79 lab=na25}
C {lab_pin.sym} 0 330 0 0 {name=l80 lab=na26}
C {lab_pin.sym} -20 300 0 0 {name=l81 lab=vss}
T {R1a unit 5k} 10 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 120 300 0 0 {name=R27 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 120 270 0 0 {name=l82 lab=na26}
C {lab_pin.sym} 120 330 0 0 {name=l83 lab=na27}
C {lab_pin.sym} 100 300 0 0 {name=l84 lab=vss}
T {R1a unit 5k} 130 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 300 0 0 {name=R28 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 270 0 0 {name=l85 lab=na27}
C {lab_pin.sym} 240 330 0 0 {name=l86 lab=na28}
C {lab_pin.sym} 220 300 0 0 {name=l87 lab=vss}
T {R1a unit 5k} 250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 360 300 0 0 {name=R29 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 360 270 0 0 {name=l88 lab=na28}
C {lab_pin.sym} 360 330 0 0 {name=l89 lab=na29}
C {lab_pin.sym} 340 300 0 0 {name=l90 lab=vss}
T {R1a unit 5k} 370 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 300 0 0 {name=R30 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 270 0 0 {name=l91 lab=na29}
C {lab_pin.sym} 480 330 0 0 {name=l92 lab=na30}
C {lab_pin.sym} 460 300 0 0 {name=l93 lab=vss}
T {R1a unit 5k} 490 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=R31 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l94 lab=na30}
C {lab_pin.sym} 600 330 0 0 {name=l95 lab=na31}
C {lab_pin.sym} 580 300 0 0 {name=l96 lab=vss}
T {R1a unit 5k} 610 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 300 0 0 {name=R32 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 270 0 0 {name=l97 lab=na31}
C {lab_pin.sym} 720 330 0 0 {name=l98 lab=na32}
C {lab_pin.sym} 700 300 0 0 {name=l99 lab=vss}
T {R1a unit 5k} 730 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 300 0 0 {name=R33 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 270 0 0 {name=l100 lab=na32}
C {lab_pin.sym} 840 330 0 0 {name=l101 lab=na33}
C {lab_pin.sym} 820 300 0 0 {name=l102 lab=vss}
T {R1a unit 5k} 850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 300 0 0 {name=R34 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 960 270 0 0 {name=l103 lab=na33}
C {lab_pin.sym} 960 330 0 0 {name=l104 lab=na34}
C {lab_pin.sym} 940 300 0 0 {name=l105 lab=vss}
T {R1a unit 5k} 970 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 300 0 0 {name=R35 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 270 0 0 {name=l106 lab=na34}
C {lab_pin.sym} 1080 330 0 0 {name=l107 lab=na35}
C {lab_pin.sym} 1060 300 0 0 {name=l108 lab=vss}
T {R1a unit 5k} 1090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 300 0 0 {name=R36 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l109 lab=na35}
C {lab_pin.sym} 1200 330 0 0 {name=l110 lab=na36}
C {lab_pin.sym} 1180 300 0 0 {name=l111 lab=vss}
T {R1a unit 5k} 1210 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 300 0 0 {name=R37 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 270 0 0 {name=l112 lab=na36}
C {lab_pin.sym} 1320 330 0 0 {name=l113 lab=na37}
C {lab_pin.sym} 1300 300 0 0 {name=l114 lab=vss}
T {R1a unit 5k} 1330 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 300 0 0 {name=R38 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 270 0 0 {name=l115 lab=na37}
C {lab_pin.sym} 1440 330 0 0 {name=l116 lab=na38}
C {lab_pin.sym} 1420 300 0 0 {name=l117 lab=vss}
T {R1a unit 5k} 1450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 300 0 0 {name=R39 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 270 0 0 {name=l118 lab=na38}
C {lab_pin.sym} 1560 330 0 0 {name=l119 lab=na39}
C {lab_pin.sym} 1540 300 0 0 {name=l120 lab=vss}
T {R1a unit 5k} 1570 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 300 0 0 {name=R40 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 270 0 0 {name=l121 lab=na39}
C {lab_pin.sym} 1680 330 0 0 {name=l122 lab=na40}
C {lab_pin.sym} 1660 300 0 0 {name=l123 lab=vss}
T {R1a unit 5k} 1690 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 300 0 0 {name=R41 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 270 0 0 {name=l124 lab=na40}
C {lab_pin.sym} 1800 330 0 0 {name=l125 lab=na41}
C {lab_pin.sym} 1780 300 0 0 {name=l126 lab=vss}
T {R1a unit 5k} 1810 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1920 300 0 0 {name=R42 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 270 0 0 {name=l127 lab=na41}
C {lab_pin.sym} 1920 330 0 0 {name=l128 lab=na42}
C {lab_pin.sym} 1900 300 0 0 {name=l129 lab=vss}
T {R1a unit 5k} 1930 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2040 300 0 0 {name=R43 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2040 270 0 0 {name=l130 lab=na42}
C {lab_pin.sym} 2040 330 0 0 {name=l131 lab=na43}
C {lab_pin.sym} 2020 300 0 0 {name=l132 lab=vss}
T {R1a unit 5k} 2050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2160 300 0 0 {name=R44 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 270 0 0 {name=l133 lab=na43}
C {lab_pin.sym} 2160 330 0 0 {name=l134 lab=na44}
C {lab_pin.sym} 2140 300 0 0 {name=l135 lab=vss}
T {R1a unit 5k} 2170 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 300 0 0 {name=R45 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 270 0 0 {name=l136 lab=na44}
C {lab_pin.sym} 2280 330 0 0 {name=l137 lab=na45}
C {lab_pin.sym} 2260 300 0 0 {name=l138 lab=vss}
T {R1a unit 5k} 2290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 300 0 0 {name=R46 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l139 lab=na45}
C {lab_pin.sym} 2400 330 0 0 {name=l140 lab=na46}
C {lab_pin.sym} 2380 300 0 0 {name=l141 lab=vss}
T {R1a unit 5k} 2410 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 300 0 0 {name=R47 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 270 0 0 {name=l142 lab=na46}
C {lab_pin.sym} 2520 330 0 0 {name=l143 lab=na47}
C {lab_pin.sym} 2500 300 0 0 {name=l144 lab=vss}
T {R1a unit 5k} 2530 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 300 0 0 {name=R48 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2640 270 0 0 {name=l145 lab=na47}
C {lab_pin.sym} 2640 330 0 0 {name=l146 lab=na48}
C {lab_pin.sym} 2620 300 0 0 {name=l147 lab=vss}
T {R1a unit 5k} 2650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2760 300 0 0 {name=R49 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2760 270 0 0 {name=l148 lab=na48}
C {lab_pin.sym} 2760 330 0 0 {name=l149 lab=fb_a}
C {lab_pin.sym} 2740 300 0 0 {name=l150 lab=vss}
T {R1a unit 5k} 2770 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2880 300 0 0 {name=R50 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 270 0 0 {name=l151 lab=fb_a}
C {lab_pin.sym} 2880 330 0 0 {name=l152 lab=nm1}
C {lab_pin.sym} 2860 300 0 0 {name=l153 lab=vss}
T {R2 unit 5k} 2890 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 300 0 0 {name=R51 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 270 0 0 {name=l154 lab=nm1}
C {lab_pin.sym} 3000 330 0 0 {name=l155 lab=fb_b}
C {lab_pin.sym} 2980 300 0 0 {name=l156 lab=vss}
T {R2 unit 5k} 3010 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=R52 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l157 lab=fb_b}
C {lab_pin.sym} 0 630 0 0 {name=l158 lab=nb1}
C {lab_pin.sym} -20 600 0 0 {name=l159 lab=vss}
T {R1b unit 5k} 10 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 120 600 0 0 {name=R53 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 120 570 0 0 {name=l160 lab=nb1}
C {lab_pin.sym} 120 630 0 0 {name=l161 lab=nb2}
C {lab_pin.sym} 100 600 0 0 {name=l162 lab=vss}
T {R1b unit 5k} 130 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 600 0 0 {name=R54 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 570 0 0 {name=l163 lab=nb2}
C {lab_pin.sym} 240 630 0 0 {name=l164 lab=nb3}
C {lab_pin.sym} 220 600 0 0 {name=l165 lab=vss}
T {R1b unit 5k} 250 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 360 600 0 0 {name=R55 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 360 570 0 0 {name=l166 lab=nb3}
C {lab_pin.sym} 360 630 0 0 {name=l167 lab=nb4}
C {lab_pin.sym} 340 600 0 0 {name=l168 lab=vss}
T {R1b unit 5k} 370 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 600 0 0 {name=R56 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 570 0 0 {name=l169 lab=nb4}
C {lab_pin.sym} 480 630 0 0 {name=l170 lab=nb5}
C {lab_pin.sym} 460 600 0 0 {name=l171 lab=vss}
T {R1b unit 5k} 490 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 600 0 0 {name=R57 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l172 lab=nb5}
C {lab_pin.sym} 600 630 0 0 {name=l173 lab=nb6}
C {lab_pin.sym} 580 600 0 0 {name=l174 lab=vss}
T {R1b unit 5k} 610 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 600 0 0 {name=R58 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 0 {name=l175 lab=nb6}
C {lab_pin.sym} 720 630 0 0 {name=l176 lab=nb7}
C {lab_pin.sym} 700 600 0 0 {name=l177 lab=vss}
T {R1b unit 5k} 730 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 600 0 0 {name=R59 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 570 0 0 {name=l178 lab=nb7}
C {lab_pin.sym} 840 630 0 0 {name=l179 lab=nb8}
C {lab_pin.sym} 820 600 0 0 {name=l180 lab=vss}
T {R1b unit 5k} 850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 600 0 0 {name=R60 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 960 570 0 0 {name=l181 lab=nb8}
C {lab_pin.sym} 960 630 0 0 {name=l182 lab=nb9}
C {lab_pin.sym} 940 600 0 0 {name=l183 lab=vss}
T {R1b unit 5k} 970 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 600 0 0 {name=R61 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 570 0 0 {name=l184 lab=nb9}
C {lab_pin.sym} 1080 630 0 0 {name=l185 lab=nb10}
C {lab_pin.sym} 1060 600 0 0 {name=l186 lab=vss}
T {R1b unit 5k} 1090 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 600 0 0 {name=R62 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l187 lab=nb10}
C {lab_pin.sym} 1200 630 0 0 {name=l188 lab=nb11}
C {lab_pin.sym} 1180 600 0 0 {name=l189 lab=vss}
T {R1b unit 5k} 1210 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 600 0 0 {name=R63 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 570 0 0 {name=l190 lab=nb11}
C {lab_pin.sym} 1320 630 0 0 {name=l191 lab=nb12}
C {lab_pin.sym} 1300 600 0 0 {name=l192 lab=vss}
T {R1b unit 5k} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 600 0 0 {name=R64 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 570 0 0 {name=l193 lab=nb12}
C {lab_pin.sym} 1440 630 0 0 {name=l194 lab=nb13}
C {lab_pin.sym} 1420 600 0 0 {name=l195 lab=vss}
T {R1b unit 5k} 1450 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 600 0 0 {name=R65 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 570 0 0 {name=l196 lab=nb13}
C {lab_pin.sym} 1560 630 0 0 {name=l197 lab=nb14}
C {lab_pin.sym} 1540 600 0 0 {name=l198 lab=vss}
T {R1b unit 5k} 1570 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 600 0 0 {name=R66 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 570 0 0 {name=l199 lab=nb14}
C {lab_pin.sym} 1680 630 0 0 {name=l200 lab=nb15}
C {lab_pin.sym} 1660 600 0 0 {name=l201 lab=vss}
T {R1b unit 5k} 1690 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 600 0 0 {name=R67 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l202 lab=nb15}
C {lab_pin.sym} 1800 630 0 0 {name=l203 lab=nb16}
C {lab_pin.sym} 1780 600 0 0 {name=l204 lab=vss}
T {R1b unit 5k} 1810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1920 600 0 0 {name=R68 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 570 0 0 {name=l205 lab=nb16}
C {lab_pin.sym} 1920 630 0 0 {name=l206 lab=nb17}
C {lab_pin.sym} 1900 600 0 0 {name=l207 lab=vss}
T {R1b unit 5k} 1930 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2040 600 0 0 {name=R69 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2040 570 0 0 {name=l208 lab=nb17}
C {lab_pin.sym} 2040 630 0 0 {name=l209 lab=nb18}
C {lab_pin.sym} 2020 600 0 0 {name=l210 lab=vss}
T {R1b unit 5k} 2050 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2160 600 0 0 {name=R70 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 570 0 0 {name=l211 lab=nb18}
C {lab_pin.sym} 2160 630 0 0 {name=l212 lab=nb19}
C {lab_pin.sym} 2140 600 0 0 {name=l213 lab=vss}
T {R1b unit 5k} 2170 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 600 0 0 {name=R71 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 570 0 0 {name=l214 lab=nb19}
C {lab_pin.sym} 2280 630 0 0 {name=l215 lab=nb20}
C {lab_pin.sym} 2260 600 0 0 {name=l216 lab=vss}
T {R1b unit 5k} 2290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 600 0 0 {name=R72 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l217 lab=nb20}
C {lab_pin.sym} 2400 630 0 0 {name=l218 lab=nb21}
C {lab_pin.sym} 2380 600 0 0 {name=l219 lab=vss}
T {R1b unit 5k} 2410 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 600 0 0 {name=R73 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 570 0 0 {name=l220 lab=nb21}
C {lab_pin.sym} 2520 630 0 0 {name=l221 lab=nb22}
C {lab_pin.sym} 2500 600 0 0 {name=l222 lab=vss}
T {R1b unit 5k} 2530 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 600 0 0 {name=R74 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2640 570 0 0 {name=l223 lab=nb22}
C {lab_pin.sym} 2640 630 0 0 {name=l224 lab=nb23}
C {lab_pin.sym} 2620 600 0 0 {name=l225 lab=vss}
T {R1b unit 5k} 2650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2760 600 0 0 {name=R75 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2760 570 0 0 {name=l226 lab=nb23}
C {lab_pin.sym} 2760 630 0 0 {name=l227 lab=nb24}
C {lab_pin.sym} 2740 600 0 0 {name=l228 lab=vss}
T {R1b unit 5k} 2770 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2880 600 0 0 {name=R76 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 570 0 0 {name=l229 lab=nb24}
C {lab_pin.sym} 2880 630 0 0 {name=l230 lab=nb25}
C {lab_pin.sym} 2860 600 0 0 {name=l231 lab=vss}
T {R1b unit 5k} 2890 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 600 0 0 {name=R77 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 570 0 0 {name=l232 lab=nb25}
C {lab_pin.sym} 3000 630 0 0 {name=l233 lab=nb26}
C {lab_pin.sym} 2980 600 0 0 {name=l234 lab=vss}
T {R1b unit 5k} 3010 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 900 0 0 {name=R78 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l235 lab=nb26}
C {lab_pin.sym} 0 930 0 0 {name=l236 lab=nb27}
C {lab_pin.sym} -20 900 0 0 {name=l237 lab=vss}
T {R1b unit 5k} 10 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 120 900 0 0 {name=R79 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 120 870 0 0 {name=l238 lab=nb27}
C {lab_pin.sym} 120 930 0 0 {name=l239 lab=nb28}
C {lab_pin.sym} 100 900 0 0 {name=l240 lab=vss}
T {R1b unit 5k} 130 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 900 0 0 {name=R80 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 870 0 0 {name=l241 lab=nb28}
C {lab_pin.sym} 240 930 0 0 {name=l242 lab=nb29}
C {lab_pin.sym} 220 900 0 0 {name=l243 lab=vss}
T {R1b unit 5k} 250 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 360 900 0 0 {name=R81 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 360 870 0 0 {name=l244 lab=nb29}
C {lab_pin.sym} 360 930 0 0 {name=l245 lab=nb30}
C {lab_pin.sym} 340 900 0 0 {name=l246 lab=vss}
T {R1b unit 5k} 370 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 900 0 0 {name=R82 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 870 0 0 {name=l247 lab=nb30}
C {lab_pin.sym} 480 930 0 0 {name=l248 lab=nb31}
C {lab_pin.sym} 460 900 0 0 {name=l249 lab=vss}
T {R1b unit 5k} 490 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 900 0 0 {name=R83 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l250 lab=nb31}
C {lab_pin.sym} 600 930 0 0 {name=l251 lab=nb32}
C {lab_pin.sym} 580 900 0 0 {name=l252 lab=vss}
T {R1b unit 5k} 610 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 900 0 0 {name=R84 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 870 0 0 {name=l253 lab=nb32}
C {lab_pin.sym} 720 930 0 0 {name=l254 lab=nb33}
C {lab_pin.sym} 700 900 0 0 {name=l255 lab=vss}
T {R1b unit 5k} 730 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 900 0 0 {name=R85 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 870 0 0 {name=l256 lab=nb33}
C {lab_pin.sym} 840 930 0 0 {name=l257 lab=nb34}
C {lab_pin.sym} 820 900 0 0 {name=l258 lab=vss}
T {R1b unit 5k} 850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 900 0 0 {name=R86 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 960 870 0 0 {name=l259 lab=nb34}
C {lab_pin.sym} 960 930 0 0 {name=l260 lab=nb35}
C {lab_pin.sym} 940 900 0 0 {name=l261 lab=vss}
T {R1b unit 5k} 970 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 900 0 0 {name=R87 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 870 0 0 {name=l262 lab=nb35}
C {lab_pin.sym} 1080 930 0 0 {name=l263 lab=nb36}
C {lab_pin.sym} 1060 900 0 0 {name=l264 lab=vss}
T {R1b unit 5k} 1090 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 900 0 0 {name=R88 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l265 lab=nb36}
C {lab_pin.sym} 1200 930 0 0 {name=l266 lab=nb37}
C {lab_pin.sym} 1180 900 0 0 {name=l267 lab=vss}
T {R1b unit 5k} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 900 0 0 {name=R89 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 870 0 0 {name=l268 lab=nb37}
C {lab_pin.sym} 1320 930 0 0 {name=l269 lab=nb38}
C {lab_pin.sym} 1300 900 0 0 {name=l270 lab=vss}
T {R1b unit 5k} 1330 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 900 0 0 {name=R90 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 870 0 0 {name=l271 lab=nb38}
C {lab_pin.sym} 1440 930 0 0 {name=l272 lab=nb39}
C {lab_pin.sym} 1420 900 0 0 {name=l273 lab=vss}
T {R1b unit 5k} 1450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 900 0 0 {name=R91 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 870 0 0 {name=l274 lab=nb39}
C {lab_pin.sym} 1560 930 0 0 {name=l275 lab=nb40}
C {lab_pin.sym} 1540 900 0 0 {name=l276 lab=vss}
T {R1b unit 5k} 1570 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 900 0 0 {name=R92 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 870 0 0 {name=l277 lab=nb40}
C {lab_pin.sym} 1680 930 0 0 {name=l278 lab=nb41}
C {lab_pin.sym} 1660 900 0 0 {name=l279 lab=vss}
T {R1b unit 5k} 1690 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 900 0 0 {name=R93 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l280 lab=nb41}
C {lab_pin.sym} 1800 930 0 0 {name=l281 lab=nb42}
C {lab_pin.sym} 1780 900 0 0 {name=l282 lab=vss}
T {R1b unit 5k} 1810 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1920 900 0 0 {name=R94 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 870 0 0 {name=l283 lab=nb42}
C {lab_pin.sym} 1920 930 0 0 {name=l284 lab=nb43}
C {lab_pin.sym} 1900 900 0 0 {name=l285 lab=vss}
T {R1b unit 5k} 1930 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2040 900 0 0 {name=R95 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2040 870 0 0 {name=l286 lab=nb43}
C {lab_pin.sym} 2040 930 0 0 {name=l287 lab=nb44}
C {lab_pin.sym} 2020 900 0 0 {name=l288 lab=vss}
T {R1b unit 5k} 2050 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2160 900 0 0 {name=R96 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 870 0 0 {name=l289 lab=nb44}
C {lab_pin.sym} 2160 930 0 0 {name=l290 lab=nb45}
C {lab_pin.sym} 2140 900 0 0 {name=l291 lab=vss}
T {R1b unit 5k} 2170 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 900 0 0 {name=R97 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 870 0 0 {name=l292 lab=nb45}
C {lab_pin.sym} 2280 930 0 0 {name=l293 lab=nb46}
C {lab_pin.sym} 2260 900 0 0 {name=l294 lab=vss}
T {R1b unit 5k} 2290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 900 0 0 {name=R98 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 870 0 0 {name=l295 lab=nb46}
C {lab_pin.sym} 2400 930 0 0 {name=l296 lab=nb47}
C {lab_pin.sym} 2380 900 0 0 {name=l297 lab=vss}
T {R1b unit 5k} 2410 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 900 0 0 {name=R99 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 870 0 0 {name=l298 lab=nb47}
C {lab_pin.sym} 2520 930 0 0 {name=l299 lab=nb48}
C {lab_pin.sym} 2500 900 0 0 {name=l300 lab=vss}
T {R1b unit 5k} 2530 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 900 0 0 {name=R100 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2640 870 0 0 {name=l301 lab=nb48}
C {lab_pin.sym} 2640 930 0 0 {name=l302 lab=out_b}
C {lab_pin.sym} 2620 900 0 0 {name=l303 lab=vss}
T {R1b unit 5k} 2650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2760 900 0 0 {name=RD2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2760 870 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 2760 930 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 2740 900 0 0 {name=l306 lab=vss}
T {dummy, unit size} 2770 940 0 0 0.2 0.2 {}
T {R1 = 49 units (245k), R2 = 2 units (10k), L=9.5 on the 0.69 um body gives 5.0k at typical} 0 -120 0 0 0.3 0.3 {}
