v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock path: CLK level shifter and non-overlapping phase generator} -400 -400 0 0 0.5 0.5 {}
T {CLK rise drives the sampling-edge pull-down M1A directly. The lv inverter on VDDL drives only M1B, whose edge starts tracking.} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -380 -280 0 0 {name=p2 lab=P1T}
C {devices/opin.sym} -380 -260 0 0 {name=p3 lab=P1B}
C {devices/opin.sym} -380 -240 0 0 {name=p4 lab=P2}
C {devices/iopin.sym} -400 -220 0 1 {name=p5 lab=VDDL}
C {devices/iopin.sym} -400 -200 0 1 {name=p6 lab=VDDH}
C {devices/iopin.sym} -400 -180 0 1 {name=p7 lab=VSS}
T {lv input inverter} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 0 0 0 {name=ML2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -30 0 1 {name=l1 lab=VDDL}
C {devices/lab_pin.sym} -360 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} -320 30 0 1 {name=l3 lab=CLKB}
C {devices/lab_pin.sym} -320 0 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 200 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 170 0 1 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} -360 200 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} -320 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -320 200 0 1 {name=l8 lab=VSS}
T {level-shifter core: matched pairs} -200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 0 0 0 {name=M2A l=0.60u w=0.78u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -160 -30 0 1 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} -200 0 0 0 {name=l10 lab=Y}
C {devices/lab_pin.sym} -160 30 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} -160 0 0 1 {name=l12 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 0 0 0 {name=M2B l=0.60u w=0.78u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -30 0 1 {name=l13 lab=VDDH}
C {devices/lab_pin.sym} -100 0 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} -60 30 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} -60 0 0 1 {name=l16 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 0 0 0 {name=M2D l=0.60u w=0.78u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l17 lab=VDDH}
C {devices/lab_pin.sym} 0 0 0 0 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} 40 30 0 1 {name=l19 lab=Y}
C {devices/lab_pin.sym} 40 0 0 1 {name=l20 lab=VDDH}
T {dummies of the load pair, on Y} 0 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 200 0 0 {name=M1A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -160 170 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} -200 200 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} -160 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -160 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 200 0 0 {name=M1B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 170 0 1 {name=l25 lab=Y}
C {devices/lab_pin.sym} -100 200 0 0 {name=l26 lab=CLKB}
C {devices/lab_pin.sym} -60 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -60 200 0 1 {name=l28 lab=VSS}
T {P2N = not P2} 100 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 0 {name=M3P l=0.40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l29 lab=VDDH}
C {devices/lab_pin.sym} 100 0 0 0 {name=l30 lab=P2}
C {devices/lab_pin.sym} 140 30 0 1 {name=l31 lab=P2N}
C {devices/lab_pin.sym} 140 0 0 1 {name=l32 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 200 0 0 {name=M3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 1 {name=l33 lab=P2N}
C {devices/lab_pin.sym} 100 200 0 0 {name=l34 lab=P2}
C {devices/lab_pin.sym} 140 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 140 200 0 1 {name=l36 lab=VSS}
T {N1 = X nand P2N} 220 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M4P l=0.40u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l37 lab=VDDH}
C {devices/lab_pin.sym} 220 0 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l39 lab=N1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l40 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=M5P l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l41 lab=VDDH}
C {devices/lab_pin.sym} 320 0 0 0 {name=l42 lab=P2N}
C {devices/lab_pin.sym} 360 30 0 1 {name=l43 lab=N1}
C {devices/lab_pin.sym} 360 0 0 1 {name=l44 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=M4N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l45 lab=N1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 260 230 0 1 {name=l47 lab=M1}
C {devices/lab_pin.sym} 260 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 300 0 0 {name=M5N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 1 {name=l49 lab=M1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l50 lab=P2N}
C {devices/lab_pin.sym} 260 330 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 260 300 0 1 {name=l52 lab=VSS}
T {P1T driver} 440 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=M6P l=0.40u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l53 lab=VDDH}
C {devices/lab_pin.sym} 440 0 0 0 {name=l54 lab=N1}
C {devices/lab_pin.sym} 480 30 0 1 {name=l55 lab=P1T}
C {devices/lab_pin.sym} 480 0 0 1 {name=l56 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=M6N l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l57 lab=P1T}
C {devices/lab_pin.sym} 440 200 0 0 {name=l58 lab=N1}
C {devices/lab_pin.sym} 480 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l60 lab=VSS}
T {YB = not Y, A3 = YB nand P2N, P1B driver} 560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 0 0 0 {name=M7P l=0.40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l61 lab=VDDH}
C {devices/lab_pin.sym} 560 0 0 0 {name=l62 lab=Y}
C {devices/lab_pin.sym} 600 30 0 1 {name=l63 lab=YB}
C {devices/lab_pin.sym} 600 0 0 1 {name=l64 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 200 0 0 {name=M7N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 1 {name=l65 lab=YB}
C {devices/lab_pin.sym} 560 200 0 0 {name=l66 lab=Y}
C {devices/lab_pin.sym} 600 230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 600 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=M8P l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l69 lab=VDDH}
C {devices/lab_pin.sym} 660 0 0 0 {name=l70 lab=P2N}
C {devices/lab_pin.sym} 700 30 0 1 {name=l71 lab=A3}
C {devices/lab_pin.sym} 700 0 0 1 {name=l72 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 200 0 0 {name=M8N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l73 lab=A3}
C {devices/lab_pin.sym} 660 200 0 0 {name=l74 lab=P2N}
C {devices/lab_pin.sym} 700 230 0 1 {name=l75 lab=M3}
C {devices/lab_pin.sym} 700 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=M9P l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l77 lab=VDDH}
C {devices/lab_pin.sym} 760 0 0 0 {name=l78 lab=YB}
C {devices/lab_pin.sym} 800 30 0 1 {name=l79 lab=A3}
C {devices/lab_pin.sym} 800 0 0 1 {name=l80 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M9N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l81 lab=M3}
C {devices/lab_pin.sym} 760 200 0 0 {name=l82 lab=YB}
C {devices/lab_pin.sym} 800 230 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 800 200 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=M10P l=0.40u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l85 lab=VDDH}
C {devices/lab_pin.sym} 860 0 0 0 {name=l86 lab=A3}
C {devices/lab_pin.sym} 900 30 0 1 {name=l87 lab=P1B}
C {devices/lab_pin.sym} 900 0 0 1 {name=l88 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=M10N l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l89 lab=P1B}
C {devices/lab_pin.sym} 860 200 0 0 {name=l90 lab=A3}
C {devices/lab_pin.sym} 900 230 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 900 200 0 1 {name=l92 lab=VSS}
T {P1BN = not P1B} 980 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M11P l=0.40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l93 lab=VDDH}
C {devices/lab_pin.sym} 980 0 0 0 {name=l94 lab=P1B}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l95 lab=P1BN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l96 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M11N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l97 lab=P1BN}
C {devices/lab_pin.sym} 980 200 0 0 {name=l98 lab=P1B}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l100 lab=VSS}
T {N2 = Y nand P1BN} 1100 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 0 0 {name=M12P l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l101 lab=VDDH}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l102 lab=Y}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l103 lab=N2}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l104 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 0 0 0 {name=M13P l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l105 lab=VDDH}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l106 lab=P1BN}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l107 lab=N2}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l108 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 200 0 0 {name=M12N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l109 lab=N2}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l110 lab=Y}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l111 lab=M2}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 300 0 0 {name=M13N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l113 lab=M2}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l114 lab=P1BN}
C {devices/lab_pin.sym} 1140 330 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1140 300 0 1 {name=l116 lab=VSS}
T {P2 driver} 1320 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 0 0 0 {name=M14P l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l117 lab=VDDH}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l118 lab=N2}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l119 lab=P2}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l120 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 200 0 0 {name=M14N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l121 lab=P2}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l122 lab=N2}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l124 lab=VSS}
T {shorted end dummies of the pull-down pair} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 200 0 0 {name=M1D l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 170 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 0 200 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 40 230 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l128 lab=VSS}
