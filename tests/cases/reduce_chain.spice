* series chain of three resistors between two ports
.subckt chain A B X
R1 A W__1 10
R2 W__1 W__2 20
R3 W__2 B 30
C1 W__1 X 1f
C2 W__2 X 2f
C3 A X 5f
.ends chain
