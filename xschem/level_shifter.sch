v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled level shifter} -400 -400 0 0 0.5 0.5 {}
T {IN drives the pull-down M1A directly. The lv inverter on VDDL drives M1B.} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -380 -280 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -380 -260 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -400 -240 0 1 {name=p4 lab=VDDL}
C {devices/iopin.sym} -400 -220 0 1 {name=p5 lab=VDDH}
C {devices/iopin.sym} -400 -200 0 1 {name=p6 lab=VSS}
T {lv input inverter} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 0 0 0 {name=ML2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -30 0 1 {name=l1 lab=VDDL}
C {devices/lab_pin.sym} -360 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} -320 30 0 1 {name=l3 lab=INB}
C {devices/lab_pin.sym} -320 0 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 200 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 170 0 1 {name=l5 lab=INB}
C {devices/lab_pin.sym} -360 200 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} -320 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -320 200 0 1 {name=l8 lab=VSS}
T {level-shifter core: matched pairs} -200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 0 0 0 {name=M2A l=0.60u w=0.78u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -160 -30 0 1 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} -200 0 0 0 {name=l10 lab=OUT}
C {devices/lab_pin.sym} -160 30 0 1 {name=l11 lab=OUTB}
C {devices/lab_pin.sym} -160 0 0 1 {name=l12 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 0 0 0 {name=M2B l=0.60u w=0.78u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -30 0 1 {name=l13 lab=VDDH}
C {devices/lab_pin.sym} -100 0 0 0 {name=l14 lab=OUTB}
C {devices/lab_pin.sym} -60 30 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} -60 0 0 1 {name=l16 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 0 0 0 {name=M2D l=0.60u w=0.78u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l17 lab=VDDH}
C {devices/lab_pin.sym} 0 0 0 0 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} 40 30 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 40 0 0 1 {name=l20 lab=VDDH}
T {dummies of the load pair, on Y} 0 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 200 0 0 {name=M1A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -160 170 0 1 {name=l21 lab=OUTB}
C {devices/lab_pin.sym} -200 200 0 0 {name=l22 lab=IN}
C {devices/lab_pin.sym} -160 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -160 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 200 0 0 {name=M1B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 170 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} -100 200 0 0 {name=l26 lab=INB}
C {devices/lab_pin.sym} -60 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -60 200 0 1 {name=l28 lab=VSS}
T {shorted end dummies of the pull-down pair} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 200 0 0 {name=M1D l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 170 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 0 200 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 40 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l32 lab=VSS}
