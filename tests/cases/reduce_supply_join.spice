* two fingers on pieces of VSS that lie 9.9 and 10 ohm from the port, and on pieces of D 5 ohm apart
.subckt supplyjoin D G VSS
R1 VSS VSS__1 9.9
R2 VSS VSS__2 10
R3 D D__1 5
R4 D D__2 5
X1 D__1 G VSS__1 VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X2 D__2 G VSS__2 VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
C1 VSS__2 D 1f
.ends supplyjoin
