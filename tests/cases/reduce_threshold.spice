* two inner nodes of 0.02 S each, at 1.01 ps and 0.99 ps
.subckt threshold A B X
R1 A SLOW__1 100
R2 SLOW__1 B 100
C1 SLOW__1 X 20.2f
R3 A FAST__1 100
R4 FAST__1 B 100
C2 FAST__1 X 19.8f
.ends threshold
