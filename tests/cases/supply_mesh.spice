* VSS runs 4 and 6 ohm in series, then through two 12 ohm resistors in parallel; VDDH closes a loop of 30, 10
* and 20 ohm
.subckt mesh IN OUT VDDH VSS
R1 VSS VSS__1 4
R2 VSS__1 VSS__2 6
R3 VSS__2 VSS__3 12
R4 VSS__2 VSS__3 12
R5 VDDH VDDH__1 30
R6 VDDH__1 VDDH__2 10
R7 VDDH VDDH__2 20
R8 OUT OUT__1 3
X1 OUT__1 IN VSS__1 VSS sg13_hv_nmos w=1u l=0.45u
X2 OUT IN VSS__2 VSS sg13_hv_nmos w=1u l=0.45u
X3 VSS__3 IN OUT__1 VSS sg13_lv_nmos w=1u l=0.13u
X4 OUT IN VDDH__1 VDDH sg13_hv_pmos w=2u l=0.4u
X5 VDDH__2 IN OUT VDDH sg13_hv_pmos w=2u l=0.4u
X6 OUT VSS__3 cap_cmim w=5.72u l=5.72u
C1 VSS__3 OUT 1f
.ends mesh
