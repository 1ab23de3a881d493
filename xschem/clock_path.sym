v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -30 100 -30 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=P1T dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=P1B dir=out}
B 5 97.5 27.5 102.5 32.5 {name=P2 dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDDL dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDH dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -75 -6 0 0 0.2 0.2 {}
T {P1T} 75 -36 0 1 0.2 0.2 {}
T {P1B} 75 -6 0 1 0.2 0.2 {}
T {P2} 75 24 0 1 0.2 0.2 {}
T {VDDL} -44 -56 0 0 0.2 0.2 {}
T {VDDH} 4 -56 0 0 0.2 0.2 {}
T {VSS} 4 44 0 0 0.2 0.2 {}
T {@symname} -40 20 0 0 0.25 0.25 {}
T {@name} 82 -75 0 0 0.2 0.2 {}
