.subckt pair a b
q1 a b
.ends
