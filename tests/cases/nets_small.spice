* two cells, a continuation and a kit device with parameters
.subckt pair a b out vdd vss
xleft a mid vdd vss half
xright b mid
+ out vss half
xsw mid a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
c1 out vss 10f
.ends pair
.subckt other x y
r1 x y 1k
.ends
