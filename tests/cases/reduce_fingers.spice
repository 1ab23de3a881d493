* four fingers on pieces of A, G and S: X1 and X2 (drawn the other way round) meet across resistors below 50 ohm,
* X3 has another width, and the source of X4 lies 50 ohm from the others
.subckt fingers A G VSS
R1 A A__1 10
R2 A A__2 10
R3 G G__1 20
R4 G G__2 20
R5 G G__3 20
R6 G G__4 20
R7 S__1 S__2 49.9
R8 S__2 S__3 30
R9 S__2 S__4 50
R10 A A__3 10
R11 A A__4 10
X1 A__1 G__1 S__1 VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.45u pre_layout=0
X2 S__2 G__2 A__2 VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=1u l=0.45u pre_layout=0
X3 A__3 G__3 S__3 VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X4 A__4 G__4 S__4 VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.45u pre_layout=0
C1 S__1 VSS 1f
C2 S__4 VSS 2f
C3 S__1 S__2 0.5f
C4 A__1 G__2 3f
.ends fingers
