v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Select driver select_s: SEL and its complement SELB, on while P1BD is high and X and Y are high} -400 -500 0 0 0.5 0.5 {}
T {Drawn by python3 -m cerise_shift.schematic from cerise_shift/schematic.py; edit that file, not this one.} -400 -460 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=P1BD}
C {devices/ipin.sym} -600 20 0 0 {name=p2 lab=P1BDB}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=Y}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=XB}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=YB}
C {devices/opin.sym} -600 120 0 0 {name=p7 lab=SEL}
C {devices/opin.sym} -600 140 0 0 {name=p8 lab=SELB}
C {devices/iopin.sym} -600 160 0 0 {name=p9 lab=VDDH}
C {devices/iopin.sym} -600 180 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=SELB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=P1BD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=NA1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPA1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=SELB}
C {devices/lab_pin.sym} 240 0 0 1 {name=l6 lab=P1BD}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=VDDH}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=NA1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l10 lab=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=NA2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MPA2 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 lab=SELB}
C {devices/lab_pin.sym} 760 0 0 1 {name=l14 lab=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 lab=VDDH}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=NA2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l18 lab=Y}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MPA3 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=SELB}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l22 lab=Y}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=VDDH}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MPO1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l25 lab=NO1}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l26 lab=P1BDB}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l27 lab=VDDH}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=SEL}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l30 lab=P1BDB}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MPO2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=NO2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=XB}
C {devices/lab_pin.sym} 20 210 0 1 {name=l35 lab=NO1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l36 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 240 0 0 {name=MNO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l37 lab=SEL}
C {devices/lab_pin.sym} 240 240 0 1 {name=l38 lab=XB}
C {devices/lab_pin.sym} 280 270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 280 240 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 240 0 0 {name=MPO3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l41 lab=SEL}
C {devices/lab_pin.sym} 500 240 0 1 {name=l42 lab=YB}
C {devices/lab_pin.sym} 540 210 0 1 {name=l43 lab=NO2}
C {devices/lab_pin.sym} 540 240 0 1 {name=l44 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 240 0 0 {name=MNO3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l45 lab=SEL}
C {devices/lab_pin.sym} 760 240 0 1 {name=l46 lab=YB}
C {devices/lab_pin.sym} 800 270 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 800 240 0 1 {name=l48 lab=VSS}
