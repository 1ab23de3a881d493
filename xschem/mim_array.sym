v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 0 80 0 100 {}
B 5 77.5 -42.5 82.5 -37.5 {name=TOP dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=B16 dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=B8 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B4 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=B2 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=B1A dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=B1B dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=BD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {B16} -55 -56 0 0 0.2 0.2 {}
T {B8} -55 -36 0 0 0.2 0.2 {}
T {B4} -55 -16 0 0 0.2 0.2 {}
T {B2} -55 4 0 0 0.2 0.2 {}
T {B1A} -55 24 0 0 0.2 0.2 {}
T {B1B} -55 44 0 0 0.2 0.2 {}
T {TOP} 55 -46 0 1 0.2 0.2 {}
T {BD} 55 34 0 1 0.2 0.2 {}
T {VSS} 4 66 0 0 0.2 0.2 {}
T {@symname} -30 -75 0 0 0.25 0.25 {}
T {@name} 62 -95 0 0 0.2 0.2 {}
