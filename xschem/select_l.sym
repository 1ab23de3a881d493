v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 -40 -90 -40 -70 {}
L 4 -40 70 -40 90 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=P1BD dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=P1BDB dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=X dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=Y dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=XB dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=YB dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=SEL dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=SELB dir=out}
B 5 -42.5 -92.5 -37.5 -87.5 {name=VDDH dir=inout}
B 5 -42.5 87.5 -37.5 92.5 {name=VSS dir=inout}
T {P1BD} -55 -56 0 0 0.2 0.2 {}
T {P1BDB} -55 -36 0 0 0.2 0.2 {}
T {X} -55 -16 0 0 0.2 0.2 {}
T {Y} -55 4 0 0 0.2 0.2 {}
T {XB} -55 24 0 0 0.2 0.2 {}
T {YB} -55 44 0 0 0.2 0.2 {}
T {SEL} 55 -56 0 1 0.2 0.2 {}
T {SELB} 55 -36 0 1 0.2 0.2 {}
T {VDDH} -38 -66 0 0 0.2 0.2 {}
T {VSS} -38 54 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 62 -85 0 0 0.2 0.2 {}
