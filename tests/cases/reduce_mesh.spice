* a mesh of five inner nodes between two ports, coupled to X and Y
.subckt mesh A B X Y
R1 A N__1 12
R2 N__1 N__2 7
R3 N__1 N__3 15
R4 N__2 N__3 9
R5 N__2 N__4 11
R6 N__3 N__4 4
R7 N__4 N__5 6
R8 N__5 B 8
R9 N__3 B 30
C1 N__1 X 0.3f
C2 N__2 X 0.2f
C3 N__2 Y 0.15f
C4 N__3 Y 0.4f
C5 N__4 X 0.05f
C6 N__5 Y 0.25f
C7 A X 1f
C8 B Y 1f
.ends mesh
