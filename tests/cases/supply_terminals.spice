* a MOS device with three terminals
.subckt terminals IN OUT VSS
R1 VSS VSS__1 2
X1 OUT IN VSS__1 sg13_hv_nmos w=1u l=0.45u
.ends terminals
