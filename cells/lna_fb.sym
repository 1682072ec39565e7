v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lna_fb"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=out_a dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=fb_a dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=fb_b dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=out_b dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {lna_fb} -30 -10 0 0 0.2 0.2 {}
