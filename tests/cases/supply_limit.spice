* one driver 9.99 ohm from VSS and one 10.01 ohm from VDDH
.subckt limit IN OUT VDDH VSS
R1 VSS VSS__1 5
R2 VSS__1 VSS__2 4.99
R3 VDDH VDDH__1 5
R4 VDDH__1 VDDH__2 5.01
X1 OUT IN VSS__2 VSS sg13_hv_nmos w=1u l=0.45u
X2 OUT IN VDDH__2 VDDH sg13_hv_pmos w=2u l=0.4u
.ends limit
