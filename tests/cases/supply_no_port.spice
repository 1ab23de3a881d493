* pieces of VSS with no VSS port
.subckt noport IN OUT
R1 VSS__1 VSS__2 2
X1 OUT IN VSS__2 VSS__1 sg13_hv_nmos w=1u l=0.45u
.ends noport
