v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -180 {}
L 4 -80 -160 -60 -160 {}
L 4 -80 -140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
L 4 60 -160 80 -160 {}
L 4 60 -140 80 -140 {}
L 4 60 -120 80 -120 {}
L 4 60 -100 80 -100 {}
L 4 -40 -200 -40 -180 {}
L 4 -20 -200 -20 -180 {}
L 4 -40 180 -40 200 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=AP dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=AN dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=BP dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BN dir=in}
B 5 77.5 -162.5 82.5 -157.5 {name=OP dir=out}
B 5 77.5 -142.5 82.5 -137.5 {name=ON dir=out}
B 5 -82.5 -82.5 -77.5 -77.5 {name=CLK dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=T5 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T4 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=T2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=T1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=T0 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=R5 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=R4 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=R3 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=R2 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=R1 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=R0 dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=VCM dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=VCMT dir=inout}
B 5 -42.5 -202.5 -37.5 -197.5 {name=VDDL dir=inout}
B 5 -22.5 -202.5 -17.5 -197.5 {name=VDDH dir=inout}
B 5 -42.5 197.5 -37.5 202.5 {name=VSS dir=inout}
T {AP} -55 -166 0 0 0.2 0.2 {}
T {AN} -55 -146 0 0 0.2 0.2 {}
T {BP} -55 -126 0 0 0.2 0.2 {}
T {BN} -55 -106 0 0 0.2 0.2 {}
T {CLK} -55 -86 0 0 0.2 0.2 {}
T {T5} -55 -66 0 0 0.2 0.2 {}
T {T4} -55 -46 0 0 0.2 0.2 {}
T {T3} -55 -26 0 0 0.2 0.2 {}
T {T2} -55 -6 0 0 0.2 0.2 {}
T {T1} -55 14 0 0 0.2 0.2 {}
T {T0} -55 34 0 0 0.2 0.2 {}
T {R5} -55 54 0 0 0.2 0.2 {}
T {R4} -55 74 0 0 0.2 0.2 {}
T {R3} -55 94 0 0 0.2 0.2 {}
T {R2} -55 114 0 0 0.2 0.2 {}
T {R1} -55 134 0 0 0.2 0.2 {}
T {R0} -55 154 0 0 0.2 0.2 {}
T {OP} 55 -166 0 1 0.2 0.2 {}
T {ON} 55 -146 0 1 0.2 0.2 {}
T {VCM} 55 -126 0 1 0.2 0.2 {}
T {VCMT} 55 -106 0 1 0.2 0.2 {}
T {VDDL} -38 -176 0 0 0.2 0.2 {}
T {VDDH} -18 -176 0 0 0.2 0.2 {}
T {VSS} -38 164 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 62 -195 0 0 0.2 0.2 {}
