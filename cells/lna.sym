v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lna"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -30 {}
L 4 0 30 0 70 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@name} -40 -90 0 0 0.2 0.2 {}
T {lna} -30 -10 0 0 0.2 0.2 {}
