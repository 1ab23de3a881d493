v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slice_16: the selects, transmission gates and hold switches of a 16-unit group} -400 -500 0 0 0.5 0.5 {}
T {Drawn by python3 -m cerise_shift.schematic from cerise_shift/schematic.py; edit that file, not this one.} -400 -460 0 0 0.25 0.25 {}
T {Each select drives the P-side and the N-side gate of its source; SEL and SELB of each select are ports, so that the channel can probe them.} -400 -430 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=P1BD}
C {devices/ipin.sym} -600 20 0 0 {name=p2 lab=P1BDB}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=TQ}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=TQB}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=RQ}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=RQB}
C {devices/ipin.sym} -600 120 0 0 {name=p7 lab=AP}
C {devices/ipin.sym} -600 140 0 0 {name=p8 lab=AN}
C {devices/ipin.sym} -600 160 0 0 {name=p9 lab=BP}
C {devices/ipin.sym} -600 180 0 0 {name=p10 lab=BN}
C {devices/ipin.sym} -600 200 0 0 {name=p11 lab=HOLD}
C {devices/iopin.sym} -600 220 0 0 {name=p12 lab=VCM}
C {devices/iopin.sym} -600 240 0 0 {name=p13 lab=PB}
C {devices/iopin.sym} -600 260 0 0 {name=p14 lab=NB}
C {devices/opin.sym} -600 280 0 0 {name=p15 lab=SEL_OD}
C {devices/opin.sym} -600 300 0 0 {name=p16 lab=SELB_OD}
C {devices/opin.sym} -600 320 0 0 {name=p17 lab=SEL_OC}
C {devices/opin.sym} -600 340 0 0 {name=p18 lab=SELB_OC}
C {devices/opin.sym} -600 360 0 0 {name=p19 lab=SEL_XD}
C {devices/opin.sym} -600 380 0 0 {name=p20 lab=SELB_XD}
C {devices/opin.sym} -600 400 0 0 {name=p21 lab=SEL_XC}
C {devices/opin.sym} -600 420 0 0 {name=p22 lab=SELB_XC}
C {devices/iopin.sym} -600 440 0 0 {name=p23 lab=VDDH}
C {devices/iopin.sym} -600 460 0 0 {name=p24 lab=VSS}
C {xschem/select_l.sym} 0 0 0 0 {name=XSOD}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l1 lab=P1BD}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l2 lab=P1BDB}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l3 lab=TQB}
C {devices/lab_pin.sym} -80 10 0 0 {name=l4 lab=RQB}
C {devices/lab_pin.sym} -80 30 0 0 {name=l5 lab=TQ}
C {devices/lab_pin.sym} -80 50 0 0 {name=l6 lab=RQ}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l7 lab=SEL_OD}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l8 lab=SELB_OD}
C {devices/lab_pin.sym} -40 -90 0 0 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} -40 90 0 0 {name=l10 lab=VSS}
C {xschem/tgate_16u.sym} 260 0 0 0 {name=XGPOD}
C {devices/lab_pin.sym} 180 -20 0 1 {name=l11 lab=AP}
C {devices/lab_pin.sym} 340 -20 0 1 {name=l12 lab=PB}
C {devices/lab_pin.sym} 180 20 0 1 {name=l13 lab=SEL_OD}
C {devices/lab_pin.sym} 180 40 0 1 {name=l14 lab=SELB_OD}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l15 lab=VDDH}
C {devices/lab_pin.sym} 260 70 0 1 {name=l16 lab=VSS}
C {xschem/tgate_16u.sym} 520 0 0 0 {name=XGNOD}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l17 lab=AN}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l18 lab=NB}
C {devices/lab_pin.sym} 440 20 0 1 {name=l19 lab=SEL_OD}
C {devices/lab_pin.sym} 440 40 0 1 {name=l20 lab=SELB_OD}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l21 lab=VDDH}
C {devices/lab_pin.sym} 520 70 0 1 {name=l22 lab=VSS}
C {xschem/select_l.sym} 780 0 0 0 {name=XSOC}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l23 lab=P1BD}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l24 lab=P1BDB}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l25 lab=TQB}
C {devices/lab_pin.sym} 700 10 0 1 {name=l26 lab=RQ}
C {devices/lab_pin.sym} 700 30 0 1 {name=l27 lab=TQ}
C {devices/lab_pin.sym} 700 50 0 1 {name=l28 lab=RQB}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l29 lab=SEL_OC}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l30 lab=SELB_OC}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l31 lab=VDDH}
C {devices/lab_pin.sym} 740 90 0 1 {name=l32 lab=VSS}
C {xschem/tgate_16u.sym} 1040 0 0 0 {name=XGPOC}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l33 lab=AN}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l34 lab=PB}
C {devices/lab_pin.sym} 960 20 0 1 {name=l35 lab=SEL_OC}
C {devices/lab_pin.sym} 960 40 0 1 {name=l36 lab=SELB_OC}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=l37 lab=VDDH}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l38 lab=VSS}
C {xschem/tgate_16u.sym} 1300 0 0 0 {name=XGNOC}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l39 lab=AP}
C {devices/lab_pin.sym} 1380 -20 0 1 {name=l40 lab=NB}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l41 lab=SEL_OC}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l42 lab=SELB_OC}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l43 lab=VDDH}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l44 lab=VSS}
C {xschem/select_l.sym} 1560 0 0 0 {name=XSXD}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l45 lab=P1BD}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l46 lab=P1BDB}
C {devices/lab_pin.sym} 1480 -10 0 1 {name=l47 lab=TQ}
C {devices/lab_pin.sym} 1480 10 0 1 {name=l48 lab=RQB}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l49 lab=TQB}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l50 lab=RQ}
C {devices/lab_pin.sym} 1640 -50 0 1 {name=l51 lab=SEL_XD}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l52 lab=SELB_XD}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l53 lab=VDDH}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l54 lab=VSS}
C {xschem/tgate_16u.sym} 1820 0 0 0 {name=XGPXD}
C {devices/lab_pin.sym} 1740 -20 0 1 {name=l55 lab=BP}
C {devices/lab_pin.sym} 1900 -20 0 1 {name=l56 lab=PB}
C {devices/lab_pin.sym} 1740 20 0 1 {name=l57 lab=SEL_XD}
C {devices/lab_pin.sym} 1740 40 0 1 {name=l58 lab=SELB_XD}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l59 lab=VDDH}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l60 lab=VSS}
C {xschem/tgate_16u.sym} 0 240 0 0 {name=XGNXD}
C {devices/lab_pin.sym} -80 220 0 0 {name=l61 lab=BN}
C {devices/lab_pin.sym} 80 220 0 1 {name=l62 lab=NB}
C {devices/lab_pin.sym} -80 260 0 0 {name=l63 lab=SEL_XD}
C {devices/lab_pin.sym} -80 280 0 0 {name=l64 lab=SELB_XD}
C {devices/lab_pin.sym} 0 170 0 1 {name=l65 lab=VDDH}
C {devices/lab_pin.sym} 0 310 0 1 {name=l66 lab=VSS}
C {xschem/select_l.sym} 260 240 0 0 {name=XSXC}
C {devices/lab_pin.sym} 180 190 0 1 {name=l67 lab=P1BD}
C {devices/lab_pin.sym} 180 210 0 1 {name=l68 lab=P1BDB}
C {devices/lab_pin.sym} 180 230 0 1 {name=l69 lab=TQ}
C {devices/lab_pin.sym} 180 250 0 1 {name=l70 lab=RQ}
C {devices/lab_pin.sym} 180 270 0 1 {name=l71 lab=TQB}
C {devices/lab_pin.sym} 180 290 0 1 {name=l72 lab=RQB}
C {devices/lab_pin.sym} 340 190 0 1 {name=l73 lab=SEL_XC}
C {devices/lab_pin.sym} 340 210 0 1 {name=l74 lab=SELB_XC}
C {devices/lab_pin.sym} 220 150 0 1 {name=l75 lab=VDDH}
C {devices/lab_pin.sym} 220 330 0 1 {name=l76 lab=VSS}
C {xschem/tgate_16u.sym} 520 240 0 0 {name=XGPXC}
C {devices/lab_pin.sym} 440 220 0 1 {name=l77 lab=BN}
C {devices/lab_pin.sym} 600 220 0 1 {name=l78 lab=PB}
C {devices/lab_pin.sym} 440 260 0 1 {name=l79 lab=SEL_XC}
C {devices/lab_pin.sym} 440 280 0 1 {name=l80 lab=SELB_XC}
C {devices/lab_pin.sym} 520 170 0 1 {name=l81 lab=VDDH}
C {devices/lab_pin.sym} 520 310 0 1 {name=l82 lab=VSS}
C {xschem/tgate_16u.sym} 780 240 0 0 {name=XGNXC}
C {devices/lab_pin.sym} 700 220 0 1 {name=l83 lab=BP}
C {devices/lab_pin.sym} 860 220 0 1 {name=l84 lab=NB}
C {devices/lab_pin.sym} 700 260 0 1 {name=l85 lab=SEL_XC}
C {devices/lab_pin.sym} 700 280 0 1 {name=l86 lab=SELB_XC}
C {devices/lab_pin.sym} 780 170 0 1 {name=l87 lab=VDDH}
C {devices/lab_pin.sym} 780 310 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 240 0 0 {name=MHP l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l89 lab=PB}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l90 lab=HOLD}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l91 lab=VCM}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 240 0 0 {name=MHN l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l93 lab=NB}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l94 lab=HOLD}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l95 lab=VCM}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l96 lab=VSS}
