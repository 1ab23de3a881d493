v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=B}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=DB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=B}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=DA}
C {devices/iopin.sym} -200 -80 0 1 {name=p2 lab=DB}
C {devices/iopin.sym} -200 -60 0 1 {name=p3 lab=GA}
C {devices/iopin.sym} -200 -40 0 1 {name=p4 lab=GB}
C {devices/iopin.sym} -200 -20 0 1 {name=p5 lab=S}
C {devices/iopin.sym} -200 0 0 1 {name=p6 lab=B}
T {shorted end dummies} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1D l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=B}
