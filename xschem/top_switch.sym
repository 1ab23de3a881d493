v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -10 80 -10 {}
L 4 -40 30 -40 50 {}
B 5 77.5 -12.5 82.5 -7.5 {name=TOP dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=P1T dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=VCMT dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=VSS dir=inout}
T {P1T} -55 -16 0 0 0.2 0.2 {}
T {VCMT} -55 4 0 0 0.2 0.2 {}
T {TOP} 55 -16 0 1 0.2 0.2 {}
T {VSS} -38 14 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 62 -45 0 0 0.2 0.2 {}
