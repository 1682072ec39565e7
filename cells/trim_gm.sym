v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist trim_gm"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=hold_p dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=hold_n dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=fix_a dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=fix_b dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@name} -40 -110 0 0 0.2 0.2 {}
T {trim_gm} -30 -10 0 0 0.2 0.2 {}
