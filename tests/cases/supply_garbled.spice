* a resistor line that has lost its value
.subckt garbled IN OUT VSS
R1 VSS VSS__1 2
R2 VSS__1 VSS__2
X1 OUT IN VSS__2 VSS sg13_hv_nmos w=1u l=0.45u
.ends garbled
