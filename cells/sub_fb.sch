v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in_a}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=in_b}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=inp}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ref}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {R3, 2 units of 50 kOhm} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 0 0 0 {name=R2 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -30 0 0 {name=l4 lab=a1}
C {lab_pin.sym} 80 30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 60 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R3 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 0 230 0 0 {name=l8 lab=ap1}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=vss}
T {R4, 40 units, ratio 20 by unit count} 20 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 200 0 0 {name=R4 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 170 0 0 {name=l10 lab=ap1}
C {lab_pin.sym} 80 230 0 0 {name=l11 lab=ap2}
C {lab_pin.sym} 60 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 200 0 0 {name=R5 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 170 0 0 {name=l13 lab=ap2}
C {lab_pin.sym} 160 230 0 0 {name=l14 lab=ap3}
C {lab_pin.sym} 140 200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 200 0 0 {name=R6 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 170 0 0 {name=l16 lab=ap3}
C {lab_pin.sym} 240 230 0 0 {name=l17 lab=ap4}
C {lab_pin.sym} 220 200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 200 0 0 {name=R7 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 170 0 0 {name=l19 lab=ap4}
C {lab_pin.sym} 320 230 0 0 {name=l20 lab=ap5}
C {lab_pin.sym} 300 200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=R8 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l22 lab=ap5}
C {lab_pin.sym} 400 230 0 0 {name=l23 lab=ap6}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 200 0 0 {name=R9 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 170 0 0 {name=l25 lab=ap6}
C {lab_pin.sym} 480 230 0 0 {name=l26 lab=ap7}
C {lab_pin.sym} 460 200 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 200 0 0 {name=R10 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 170 0 0 {name=l28 lab=ap7}
C {lab_pin.sym} 560 230 0 0 {name=l29 lab=ap8}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 200 0 0 {name=R11 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 170 0 0 {name=l31 lab=ap8}
C {lab_pin.sym} 640 230 0 0 {name=l32 lab=ap9}
C {lab_pin.sym} 620 200 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 200 0 0 {name=R12 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 0 {name=l34 lab=ap9}
C {lab_pin.sym} 720 230 0 0 {name=l35 lab=ap10}
C {lab_pin.sym} 700 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=R13 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=ap10}
C {lab_pin.sym} 800 230 0 0 {name=l38 lab=ap11}
C {lab_pin.sym} 780 200 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 200 0 0 {name=R14 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 170 0 0 {name=l40 lab=ap11}
C {lab_pin.sym} 880 230 0 0 {name=l41 lab=ap12}
C {lab_pin.sym} 860 200 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 200 0 0 {name=R15 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 170 0 0 {name=l43 lab=ap12}
C {lab_pin.sym} 960 230 0 0 {name=l44 lab=ap13}
C {lab_pin.sym} 940 200 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 200 0 0 {name=R16 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l46 lab=ap13}
C {lab_pin.sym} 1040 230 0 0 {name=l47 lab=ap14}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 200 0 0 {name=R17 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 170 0 0 {name=l49 lab=ap14}
C {lab_pin.sym} 1120 230 0 0 {name=l50 lab=ap15}
C {lab_pin.sym} 1100 200 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 200 0 0 {name=R18 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l52 lab=ap15}
C {lab_pin.sym} 1200 230 0 0 {name=l53 lab=ap16}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 200 0 0 {name=R19 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 170 0 0 {name=l55 lab=ap16}
C {lab_pin.sym} 1280 230 0 0 {name=l56 lab=ap17}
C {lab_pin.sym} 1260 200 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 200 0 0 {name=R20 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 170 0 0 {name=l58 lab=ap17}
C {lab_pin.sym} 1360 230 0 0 {name=l59 lab=ap18}
C {lab_pin.sym} 1340 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 200 0 0 {name=R21 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 170 0 0 {name=l61 lab=ap18}
C {lab_pin.sym} 1440 230 0 0 {name=l62 lab=ap19}
C {lab_pin.sym} 1420 200 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 200 0 0 {name=R22 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 170 0 0 {name=l64 lab=ap19}
C {lab_pin.sym} 1520 230 0 0 {name=l65 lab=ap20}
C {lab_pin.sym} 1500 200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 200 0 0 {name=R23 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l67 lab=ap20}
C {lab_pin.sym} 1600 230 0 0 {name=l68 lab=ap21}
C {lab_pin.sym} 1580 200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 200 0 0 {name=R24 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 170 0 0 {name=l70 lab=ap21}
C {lab_pin.sym} 1680 230 0 0 {name=l71 lab=ap22}
C {lab_pin.sym} 1660 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 200 0 0 {name=R25 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 170 0 0 {name=l73 lab=ap22}
C {lab_pin.sym} 1760 230 0 0 {name=l74 lab=ap23}
C {lab_pin.sym} 1740 200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 200 0 0 {name=R26 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 170 0 0 {name=l76 lab=ap23}
C {lab_pin.sym} 1840 230 0 0 {name=l77 lab=ap24}
C {lab_pin.sym} 1820 200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 200 0 0 {name=R27 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 170 0 0 {name=l79 lab=ap24}
C {lab_pin.sym} 1920 230 0 0 {name=l80 lab=ap25}
C {lab_pin.sym} 1900 200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 200 0 0 {name=R28 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l82 lab=ap25}
C {lab_pin.sym} 2000 230 0 0 {name=l83 lab=ap26}
C {lab_pin.sym} 1980 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 200 0 0 {name=R29 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 170 0 0 {name=l85 lab=ap26}
C {lab_pin.sym} 2080 230 0 0 {name=l86 lab=ap27}
C {lab_pin.sym} 2060 200 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 200 0 0 {name=R30 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 170 0 0 {name=l88 lab=ap27}
C {lab_pin.sym} 2160 230 0 0 {name=l89 lab=ap28}
C {lab_pin.sym} 2140 200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 200 0 0 {name=R31 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 170 0 0 {name=l91 lab=ap28}
C {lab_pin.sym} 2240 230 0 0 {name=l92 lab=ap29}
C {lab_pin.sym} 2220 200 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 200 0 0 {name=R32 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 170 0 0 {name=l94 lab=ap29}
C {lab_pin.sym} 2320 230 0 0 {name=l95 lab=ap30}
C {lab_pin.sym} 2300 200 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 200 0 0 {name=R33 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l97 lab=ap30}
C {lab_pin.sym} 2400 230 0 0 {name=l98 lab=ap31}
C {lab_pin.sym} 2380 200 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2480 200 0 0 {name=R34 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2480 170 0 0 {name=l100 lab=ap31}
C {lab_pin.sym} 2480 230 0 0 {name=l101 lab=ap32}
C {lab_pin.sym} 2460 200 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 200 0 0 {name=R35 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2560 170 0 0 {name=l103 lab=ap32}
C {lab_pin.sym} 2560 230 0 0 {name=l104 lab=ap33}
C {lab_pin.sym} 2540 200 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2640 200 0 0 {name=R36 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2640 170 0 0 {name=l106 lab=ap33}
C {lab_pin.sym} 2640 230 0 0 {name=l107 lab=ap34}
C {lab_pin.sym} 2620 200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2720 200 0 0 {name=R37 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 170 0 0 {name=l109 lab=ap34}
C {lab_pin.sym} 2720 230 0 0 {name=l110 lab=ap35}
C {lab_pin.sym} 2700 200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 200 0 0 {name=R38 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 0 {name=l112 lab=ap35}
C {lab_pin.sym} 2800 230 0 0 {name=l113 lab=ap36}
C {lab_pin.sym} 2780 200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 200 0 0 {name=R39 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 170 0 0 {name=l115 lab=ap36}
C {lab_pin.sym} 2880 230 0 0 {name=l116 lab=ap37}
C {lab_pin.sym} 2860 200 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2960 200 0 0 {name=R40 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2960 170 0 0 {name=l118 lab=ap37}
C {lab_pin.sym} 2960 230 0 0 {name=l119 lab=ap38}
C {lab_pin.sym} 2940 200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3040 200 0 0 {name=R41 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3040 170 0 0 {name=l121 lab=ap38}
C {lab_pin.sym} 3040 230 0 0 {name=l122 lab=ap39}
C {lab_pin.sym} 3020 200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 200 0 0 {name=R42 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3120 170 0 0 {name=l124 lab=ap39}
C {lab_pin.sym} 3120 230 0 0 {name=l125 lab=ref}
C {lab_pin.sym} 3100 200 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R43 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l127 lab=in_b}
C {lab_pin.sym} 0 430 0 0 {name=l128 lab=b1}
C {lab_pin.sym} -20 400 0 0 {name=l129 lab=vss}
T {R3, 2 units of 50 kOhm} 20 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 400 0 0 {name=R44 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 370 0 0 {name=l130 lab=b1}
C {lab_pin.sym} 80 430 0 0 {name=l131 lab=inn}
C {lab_pin.sym} 60 400 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R45 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l133 lab=inn}
C {lab_pin.sym} 0 630 0 0 {name=l134 lab=bn1}
C {lab_pin.sym} -20 600 0 0 {name=l135 lab=vss}
T {R4, 40 units, ratio 20 by unit count} 20 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 600 0 0 {name=R46 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 570 0 0 {name=l136 lab=bn1}
C {lab_pin.sym} 80 630 0 0 {name=l137 lab=bn2}
C {lab_pin.sym} 60 600 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 600 0 0 {name=R47 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 570 0 0 {name=l139 lab=bn2}
C {lab_pin.sym} 160 630 0 0 {name=l140 lab=bn3}
C {lab_pin.sym} 140 600 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 600 0 0 {name=R48 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 570 0 0 {name=l142 lab=bn3}
C {lab_pin.sym} 240 630 0 0 {name=l143 lab=bn4}
C {lab_pin.sym} 220 600 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 600 0 0 {name=R49 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 570 0 0 {name=l145 lab=bn4}
C {lab_pin.sym} 320 630 0 0 {name=l146 lab=bn5}
C {lab_pin.sym} 300 600 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 600 0 0 {name=R50 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l148 lab=bn5}
C {lab_pin.sym} 400 630 0 0 {name=l149 lab=bn6}
C {lab_pin.sym} 380 600 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 600 0 0 {name=R51 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 570 0 0 {name=l151 lab=bn6}
C {lab_pin.sym} 480 630 0 0 {name=l152 lab=bn7}
C {lab_pin.sym} 460 600 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 600 0 0 {name=R52 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 570 0 0 {name=l154 lab=bn7}
C {lab_pin.sym} 560 630 0 0 {name=l155 lab=bn8}
C {lab_pin.sym} 540 600 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 600 0 0 {name=R53 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 570 0 0 {name=l157 lab=bn8}
C {lab_pin.sym} 640 630 0 0 {name=l158 lab=bn9}
C {lab_pin.sym} 620 600 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 600 0 0 {name=R54 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 0 {name=l160 lab=bn9}
C {lab_pin.sym} 720 630 0 0 {name=l161 lab=bn10}
C {lab_pin.sym} 700 600 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 600 0 0 {name=R55 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l163 lab=bn10}
C {lab_pin.sym} 800 630 0 0 {name=l164 lab=bn11}
C {lab_pin.sym} 780 600 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 600 0 0 {name=R56 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 570 0 0 {name=l166 lab=bn11}
C {lab_pin.sym} 880 630 0 0 {name=l167 lab=bn12}
C {lab_pin.sym} 860 600 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 600 0 0 {name=R57 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 570 0 0 {name=l169 lab=bn12}
C {lab_pin.sym} 960 630 0 0 {name=l170 lab=bn13}
C {lab_pin.sym} 940 600 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 600 0 0 {name=R58 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 570 0 0 {name=l172 lab=bn13}
C {lab_pin.sym} 1040 630 0 0 {name=l173 lab=bn14}
C {lab_pin.sym} 1020 600 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 600 0 0 {name=R59 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 570 0 0 {name=l175 lab=bn14}
C {lab_pin.sym} 1120 630 0 0 {name=l176 lab=bn15}
C {lab_pin.sym} 1100 600 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=R60 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l178 lab=bn15}
C {lab_pin.sym} 1200 630 0 0 {name=l179 lab=bn16}
C {lab_pin.sym} 1180 600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 600 0 0 {name=R61 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 570 0 0 {name=l181 lab=bn16}
C {lab_pin.sym} 1280 630 0 0 {name=l182 lab=bn17}
C {lab_pin.sym} 1260 600 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 600 0 0 {name=R62 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 570 0 0 {name=l184 lab=bn17}
C {lab_pin.sym} 1360 630 0 0 {name=l185 lab=bn18}
C {lab_pin.sym} 1340 600 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 600 0 0 {name=R63 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 570 0 0 {name=l187 lab=bn18}
C {lab_pin.sym} 1440 630 0 0 {name=l188 lab=bn19}
C {lab_pin.sym} 1420 600 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 600 0 0 {name=R64 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 570 0 0 {name=l190 lab=bn19}
C {lab_pin.sym} 1520 630 0 0 {name=l191 lab=bn20}
C {lab_pin.sym} 1500 600 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 600 0 0 {name=R65 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l193 lab=bn20}
C {lab_pin.sym} 1600 630 0 0 {name=l194 lab=bn21}
C {lab_pin.sym} 1580 600 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 600 0 0 {name=R66 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 570 0 0 {name=l196 lab=bn21}
C {lab_pin.sym} 1680 630 0 0 {name=l197 lab=bn22}
C {lab_pin.sym} 1660 600 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 600 0 0 {name=R67 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 570 0 0 {name=l199 lab=bn22}
C {lab_pin.sym} 1760 630 0 0 {name=l200 lab=bn23}
C {lab_pin.sym} 1740 600 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 600 0 0 {name=R68 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 570 0 0 {name=l202 lab=bn23}
C {lab_pin.sym} 1840 630 0 0 {name=l203 lab=bn24}
C {lab_pin.sym} 1820 600 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 600 0 0 {name=R69 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 570 0 0 {name=l205 lab=bn24}
C {lab_pin.sym} 1920 630 0 0 {name=l206 lab=bn25}
C {lab_pin.sym} 1900 600 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 600 0 0 {name=R70 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l208 lab=bn25}
C {lab_pin.sym} 2000 630 0 0 {name=l209 lab=bn26}
C {lab_pin.sym} 1980 600 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 600 0 0 {name=R71 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 570 0 0 {name=l211 lab=bn26}
C {lab_pin.sym} 2080 630 0 0 {name=l212 lab=bn27}
C {lab_pin.sym} 2060 600 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 600 0 0 {name=R72 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 570 0 0 {name=l214 lab=bn27}
C {lab_pin.sym} 2160 630 0 0 {name=l215 lab=bn28}
C {lab_pin.sym} 2140 600 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 600 0 0 {name=R73 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 570 0 0 {name=l217 lab=bn28}
C {lab_pin.sym} 2240 630 0 0 {name=l218 lab=bn29}
C {lab_pin.sym} 2220 600 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 600 0 0 {name=R74 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 570 0 0 {name=l220 lab=bn29}
C {lab_pin.sym} 2320 630 0 0 {name=l221 lab=bn30}
C {lab_pin.sym} 2300 600 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 600 0 0 {name=R75 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l223 lab=bn30}
C {lab_pin.sym} 2400 630 0 0 {name=l224 lab=bn31}
C {lab_pin.sym} 2380 600 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2480 600 0 0 {name=R76 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2480 570 0 0 {name=l226 lab=bn31}
C {lab_pin.sym} 2480 630 0 0 {name=l227 lab=bn32}
C {lab_pin.sym} 2460 600 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 600 0 0 {name=R77 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2560 570 0 0 {name=l229 lab=bn32}
C {lab_pin.sym} 2560 630 0 0 {name=l230 lab=bn33}
C {lab_pin.sym} 2540 600 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2640 600 0 0 {name=R78 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2640 570 0 0 {name=l232 lab=bn33}
C {lab_pin.sym} 2640 630 0 0 {name=l233 lab=bn34}
C {lab_pin.sym} 2620 600 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2720 600 0 0 {name=R79 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 570 0 0 {name=l235 lab=bn34}
C {lab_pin.sym} 2720 630 0 0 {name=l236 lab=bn35}
C {lab_pin.sym} 2700 600 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 600 0 0 {name=R80 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 0 {name=l238 lab=bn35}
C {lab_pin.sym} 2800 630 0 0 {name=l239 lab=bn36}
C {lab_pin.sym} 2780 600 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 600 0 0 {name=R81 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 570 0 0 {name=l241 lab=bn36}
C {lab_pin.sym} 2880 630 0 0 {name=l242 lab=bn37}
C {lab_pin.sym} 2860 600 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2960 600 0 0 {name=R82 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2960 570 0 0 {name=l244 lab=bn37}
C {lab_pin.sym} 2960 630 0 0 {name=l245 lab=bn38}
C {lab_pin.sym} 2940 600 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3040 600 0 0 {name=R83 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3040 570 0 0 {name=l247 lab=bn38}
C {lab_pin.sym} 3040 630 0 0 {name=l248 lab=bn39}
C {lab_pin.sym} 3020 600 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 600 0 0 {name=R84 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3120 570 0 0 {name=l250 lab=bn39}
C {lab_pin.sym} 3120 630 0 0 {name=l251 lab=out}
C {lab_pin.sym} 3100 600 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=R85 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 0 830 0 0 {name=l254 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l255 lab=vss}
T {end dummies, two each side} 20 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 800 0 0 {name=R86 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 770 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 80 830 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 60 800 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 800 0 0 {name=R87 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 770 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 160 830 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 140 800 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 800 0 0 {name=R88 L=49.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 770 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 240 830 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l264 lab=vss}
