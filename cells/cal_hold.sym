v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cal_hold"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=v_mid dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=preset dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=cal dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=hold_p dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=hold_n dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@name} -40 -150 0 0 0.2 0.2 {}
T {cal_hold} -30 -10 0 0 0.2 0.2 {}
