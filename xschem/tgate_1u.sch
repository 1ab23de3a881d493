v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.40u w=3.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=A}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDH}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=A}
C {devices/iopin.sym} -200 -80 0 1 {name=p2 lab=B}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 -20 0 1 {name=p5 lab=VDDH}
C {devices/iopin.sym} -200 0 0 1 {name=p6 lab=VSS}
