* star node S__1 of three resistors, with 7 fF to X
.subckt star A B C X
R1 A S__1 10
R2 B S__1 20
R3 C S__1 40
C1 S__1 X 7f
.ends star
