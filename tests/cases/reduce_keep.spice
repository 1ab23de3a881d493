* fast nodes that must stay: a port, a probed net and a device terminal
.subckt keep A B VDDH VSS
R1 A__1 A 1
R2 A B__3 1
R3 A p1t 1
R4 p1t B__3 1
C1 p1t VSS 1e-18
R5 A G__1 1
R6 G__1 B__3 1
C2 G__1 VSS 1e-18
R7 B__3 B 1
C3 B__3 VSS 2f
X1 B G__1 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends keep
