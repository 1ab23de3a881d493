* fingers X2 and X4 (drawn the other way round) meet across 10 ohm of D, between devices that stay alone: X1 of
* another width, X3 of another length and drawn from VSS to D, X5 on other terminals
.subckt order D G VSS
R1 D D__1 10
R2 D D__2 10
X1 D G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0
X2 D__1 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.45u pre_layout=0
X3 VSS G D VSS sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=1u l=0.5u pre_layout=0
X4 VSS G D__2 VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=1u l=0.45u pre_layout=0
X5 G D VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
C1 D__1 VSS 1f
.ends order
