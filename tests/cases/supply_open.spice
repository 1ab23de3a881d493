* the source of X2 lies on VSS__2, which joins VSS__3 but no resistor path to the port
.subckt open IN OUT VSS
R1 VSS VSS__1 2
R2 VSS__2 VSS__3 2
X1 OUT IN VSS__1 VSS sg13_hv_nmos w=1u l=0.45u
X2 OUT IN VSS__2 VSS sg13_hv_nmos w=1u l=0.45u
.ends open
