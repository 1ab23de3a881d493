* two fingers on pieces of PB0, a net of the reset path, and two on pieces of D beside it, each pair 10 ohm apart
* with an inner piece of 1 aF between 100 ohm resistors; X2 has its source on PB0
.subckt reset PB0 D G VSS
R1 PB0 PB0__1 10
R2 PB0 PB0__2 10
R3 PB0__1 PB0__3 100
R4 PB0__3 PB0__2 100
R5 D D__1 10
R6 D D__2 10
R7 D__1 D__3 100
R8 D__3 D__2 100
X1 PB0__1 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X2 VSS G PB0__2 VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X3 D__1 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X4 D__2 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
C1 PB0__3 VSS 1e-18
C2 D__3 VSS 1e-18
.ends reset
