v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 60 -150 60 150 {}
L 4 60 150 -60 150 {}
L 4 -60 150 -60 -150 {}
L 4 -80 -130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
L 4 -80 130 -60 130 {}
L 4 60 -130 80 -130 {}
L 4 60 -110 80 -110 {}
L 4 60 -90 80 -90 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 -40 -170 -40 -150 {}
L 4 -40 150 -40 170 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=P1BD dir=in}
B 5 -82.5 -112.5 -77.5 -107.5 {name=P1BDB dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=TQ dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=TQB dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RQ dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RQB dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=AP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=AN dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=BP dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=BN dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=HOLD dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=VCM dir=inout}
B 5 -82.5 107.5 -77.5 112.5 {name=PB dir=inout}
B 5 -82.5 127.5 -77.5 132.5 {name=NB dir=inout}
B 5 77.5 -132.5 82.5 -127.5 {name=SEL_OD dir=out}
B 5 77.5 -112.5 82.5 -107.5 {name=SELB_OD dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=SEL_OC dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=SELB_OC dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=SEL_XD dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=SELB_XD dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=SEL_XC dir=out}
B 5 77.5 7.5 82.5 12.5 {name=SELB_XC dir=out}
B 5 -42.5 -172.5 -37.5 -167.5 {name=VDDH dir=inout}
B 5 -42.5 167.5 -37.5 172.5 {name=VSS dir=inout}
T {P1BD} -55 -136 0 0 0.2 0.2 {}
T {P1BDB} -55 -116 0 0 0.2 0.2 {}
T {TQ} -55 -96 0 0 0.2 0.2 {}
T {TQB} -55 -76 0 0 0.2 0.2 {}
T {RQ} -55 -56 0 0 0.2 0.2 {}
T {RQB} -55 -36 0 0 0.2 0.2 {}
T {AP} -55 -16 0 0 0.2 0.2 {}
T {AN} -55 4 0 0 0.2 0.2 {}
T {BP} -55 24 0 0 0.2 0.2 {}
T {BN} -55 44 0 0 0.2 0.2 {}
T {HOLD} -55 64 0 0 0.2 0.2 {}
T {VCM} -55 84 0 0 0.2 0.2 {}
T {PB} -55 104 0 0 0.2 0.2 {}
T {NB} -55 124 0 0 0.2 0.2 {}
T {SEL_OD} 55 -136 0 1 0.2 0.2 {}
T {SELB_OD} 55 -116 0 1 0.2 0.2 {}
T {SEL_OC} 55 -96 0 1 0.2 0.2 {}
T {SELB_OC} 55 -76 0 1 0.2 0.2 {}
T {SEL_XD} 55 -56 0 1 0.2 0.2 {}
T {SELB_XD} 55 -36 0 1 0.2 0.2 {}
T {SEL_XC} 55 -16 0 1 0.2 0.2 {}
T {SELB_XC} 55 4 0 1 0.2 0.2 {}
T {VDDH} -38 -146 0 0 0.2 0.2 {}
T {VSS} -38 134 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 62 -165 0 0 0.2 0.2 {}
