* a VSS network of three pieces and a VDDH network of two
.subckt supply IN OUT VDDH VSS
R1 VSS VSS__1 50
R2 VSS__1 VSS__2 30
R3 VSS__2 VSS 40
R4 VDDH VDDH__1 20
R5 OUT__1 OUT 15
X1 OUT__1 IN VSS__2 VSS__1 sg13_hv_nmos w=1u l=0.45u
X2 OUT IN VDDH__1 VDDH__1 sg13_hv_pmos w=2u l=0.4u
C1 VSS__1 OUT 1f
C2 VSS__2 OUT__1 2f
C3 VSS__2 VDDH__1 3f
C4 VDDH__1 IN 4f
C5 IN VSS 5f
.ends supply
