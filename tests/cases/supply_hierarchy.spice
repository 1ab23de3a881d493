* a driver called as a subcircuit, whose devices the count cannot see
.subckt hierarchy IN OUT VDDH VSS
R1 VSS VSS__1 2
X1 IN OUT VDDH VSS__1 inverter
.ends hierarchy
