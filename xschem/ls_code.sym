v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -30 -70 -30 -50 {}
L 4 10 -70 10 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=QB dir=out}
B 5 -32.5 -72.5 -27.5 -67.5 {name=VDDL dir=inout}
B 5 7.5 -72.5 12.5 -67.5 {name=VDDH dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {D} -55 -6 0 0 0.2 0.2 {}
T {Q} 55 -26 0 1 0.2 0.2 {}
T {QB} 55 14 0 1 0.2 0.2 {}
T {VDDL} -34 -46 0 0 0.2 0.2 {}
T {VDDH} 12 -46 0 0 0.2 0.2 {}
T {VSS} 4 34 0 0 0.2 0.2 {}
T {@symname} -30 20 0 0 0.25 0.25 {}
T {@name} 62 -65 0 0 0.2 0.2 {}
