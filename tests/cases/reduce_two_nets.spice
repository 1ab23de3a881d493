* a resistor below the join threshold that runs from one net to another
.subckt two A B
R1 A__1 B__1 5
X1 A__1 B__1 A A sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
.ends two
