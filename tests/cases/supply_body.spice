* X1 has its source 5 ohm from VSS and its body 100 ohm from it; the gate of X2 is on VSS, and X3 (a switch) has
* only its body there
.subckt body A B IN OUT VSS
R1 VSS VSS__1 5
R2 VSS__1 VSS__2 95
R3 VSS VSS__3 40
X1 OUT IN VSS__1 VSS__2 sg13_hv_nmos w=1u l=0.45u
X2 OUT VSS__3 OUT VSS__1 sg13_hv_nmos w=1u l=0.45u
X3 A IN B VSS__3 sg13_hv_nmos w=1u l=0.45u
.ends body
