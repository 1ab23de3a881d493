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
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ENB dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDH dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A} -55 -26 0 0 0.2 0.2 {}
T {B} 55 -26 0 1 0.2 0.2 {}
T {EN} -55 14 0 0 0.2 0.2 {}
T {ENB} -55 34 0 0 0.2 0.2 {}
T {VDDH} 4 -48 0 0 0.2 0.2 {}
T {VSS} 4 36 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 62 -65 0 0 0.2 0.2 {}
