* VSS reaches X1, which drives OUT, through 4 ohm, X2, which drives OUT through 6 ohm, and X3, which drives the
* inner net MID, through 4 + 12 = 16 ohm
.subckt drivers IN OUT VSS
R1 VSS VSS__1 4
R2 VSS__1 VSS__2 12
R3 VSS VSS__3 6
X1 OUT IN VSS__1 VSS sg13_hv_nmos w=4u l=0.45u
X2 VSS__3 IN OUT VSS sg13_hv_nmos w=4u l=0.45u
X3 MID IN VSS__2 VSS sg13_hv_nmos w=0.5u l=0.45u
X4 OUT MID VDDH VDDH sg13_hv_pmos w=1u l=0.45u
.ends drivers
