v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One side of a channel: six binary groups, common-centroid, in a ring of dummy units} -200 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C16 model=cap_cmim w=5.72e-6 l=5.72e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C8 model=cap_cmim w=5.72e-6 l=5.72e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 lab=TOP}
C {devices/lab_pin.sym} 120 30 0 1 {name=l4 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l5 lab=TOP}
C {devices/lab_pin.sym} 240 30 0 1 {name=l6 lab=B4}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l7 lab=TOP}
C {devices/lab_pin.sym} 360 30 0 1 {name=l8 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1A model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l9 lab=TOP}
C {devices/lab_pin.sym} 480 30 0 1 {name=l10 lab=B1A}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1B model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l11 lab=TOP}
C {devices/lab_pin.sym} 600 30 0 1 {name=l12 lab=B1B}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CD model=cap_cmim w=5.72e-6 l=5.72e-6 m=28 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l14 lab=BD}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=TOP}
C {devices/iopin.sym} -200 -180 0 1 {name=p2 lab=B16}
C {devices/iopin.sym} -200 -160 0 1 {name=p3 lab=B8}
C {devices/iopin.sym} -200 -140 0 1 {name=p4 lab=B4}
C {devices/iopin.sym} -200 -120 0 1 {name=p5 lab=B2}
C {devices/iopin.sym} -200 -100 0 1 {name=p6 lab=B1A}
C {devices/iopin.sym} -200 -80 0 1 {name=p7 lab=B1B}
C {devices/iopin.sym} -200 -60 0 1 {name=p8 lab=BD}
C {devices/iopin.sym} -200 -40 0 1 {name=p9 lab=VSS}
