* two fingers of the clock path's instance XCLK with their gates on pieces of its net N1, and two fingers outside it
* with their gates on pieces of XCLKB, each pair 10 ohm apart
.subckt clock P1T OUT VSS
R1 xclk_n1 xclk_n1__1 10
R2 xclk_n1 xclk_n1__2 10
R3 XCLKB XCLKB__1 10
R4 XCLKB XCLKB__2 10
X1 P1T xclk_n1__1 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X2 P1T xclk_n1__2 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X3 OUT XCLKB__1 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X4 OUT XCLKB__2 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
C1 xclk_n1 VSS 1f
C2 XCLKB VSS 1f
.ends clock
