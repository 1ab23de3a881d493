* a resistor from a piece of VSS to a piece of OUT
.subckt twonets IN OUT VSS
R1 VSS VSS__1 2
R2 VSS__1 OUT__1 1
X1 OUT__1 IN VSS__1 VSS sg13_hv_nmos w=1u l=0.45u
.ends twonets
