v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 -40 -60 -40 -40 {}
L 4 -40 40 -40 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=P1B dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=P2 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=P1BD dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=P1BDB dir=out}
B 5 77.5 17.5 82.5 22.5 {name=HOLD dir=out}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDDH dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
T {P1B} -55 -26 0 0 0.2 0.2 {}
T {P2} -55 -6 0 0 0.2 0.2 {}
T {P1BD} 55 -26 0 1 0.2 0.2 {}
T {P1BDB} 55 -6 0 1 0.2 0.2 {}
T {HOLD} 55 14 0 1 0.2 0.2 {}
T {VDDH} -38 -36 0 0 0.2 0.2 {}
T {VSS} -38 24 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 62 -55 0 0 0.2 0.2 {}
