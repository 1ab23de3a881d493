v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold_logic: P1B buffer for the selects, and HOLD = P2 and a delayed copy of P2} -400 -500 0 0 0.5 0.5 {}
T {Drawn by python3 -m cerise_shift.schematic from cerise_shift/schematic.py; edit that file, not this one.} -400 -460 0 0 0.25 0.25 {}
T {HOLD rises only after the delayed copy of P2, so that every select is off before a hold switch closes.} -400 -430 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=P1B}
C {devices/ipin.sym} -600 20 0 0 {name=p2 lab=P2}
C {devices/opin.sym} -600 40 0 0 {name=p3 lab=P1BD}
C {devices/opin.sym} -600 60 0 0 {name=p4 lab=P1BDB}
C {devices/opin.sym} -600 80 0 0 {name=p5 lab=HOLD}
C {devices/iopin.sym} -600 100 0 0 {name=p6 lab=VDDH}
C {devices/iopin.sym} -600 120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1N l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=P1BDB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=P1B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MB1P l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=P1BDB}
C {devices/lab_pin.sym} 240 0 0 1 {name=l6 lab=P1B}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=VDDH}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MB2N l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=P1BD}
C {devices/lab_pin.sym} 500 0 0 1 {name=l10 lab=P1BDB}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MB2P l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 lab=P1BD}
C {devices/lab_pin.sym} 760 0 0 1 {name=l14 lab=P1BDB}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 lab=VDDH}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MH1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=P2B}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l18 lab=P2}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MH1P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=P2B}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l22 lab=P2}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=VDDH}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MH2N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=P2D}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l26 lab=P2B}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MH2P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 lab=P2D}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l30 lab=P2B}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l31 lab=VDDH}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MH3N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l33 lab=HOLDB}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=P2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l35 lab=HN}
C {devices/lab_pin.sym} 20 240 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 240 0 0 {name=MH4N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l37 lab=HN}
C {devices/lab_pin.sym} 240 240 0 1 {name=l38 lab=P2D}
C {devices/lab_pin.sym} 280 270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 280 240 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 240 0 0 {name=MH3P l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l41 lab=HOLDB}
C {devices/lab_pin.sym} 500 240 0 1 {name=l42 lab=P2}
C {devices/lab_pin.sym} 540 210 0 1 {name=l43 lab=VDDH}
C {devices/lab_pin.sym} 540 240 0 1 {name=l44 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 240 0 0 {name=MH4P l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l45 lab=HOLDB}
C {devices/lab_pin.sym} 760 240 0 1 {name=l46 lab=P2D}
C {devices/lab_pin.sym} 800 210 0 1 {name=l47 lab=VDDH}
C {devices/lab_pin.sym} 800 240 0 1 {name=l48 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 240 0 0 {name=MH5N l=0.45u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l49 lab=HOLD}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l50 lab=HOLDB}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 240 0 0 {name=MH5P l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l53 lab=HOLD}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l54 lab=HOLDB}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l55 lab=VDDH}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l56 lab=VDDH}
