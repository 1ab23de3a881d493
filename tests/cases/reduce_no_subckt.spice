* element lines with no subcircuit around them
R1 A W__1 10
R2 W__1 B 10
C1 W__1 B 1f
