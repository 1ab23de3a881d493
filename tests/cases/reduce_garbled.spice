* an inductor, which the reduction cannot read
.subckt garbled A B
R1 A W__1 10
L1 W__1 B 1n
.ends garbled
