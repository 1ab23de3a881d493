v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT}
C {devices/iopin.sym} -200 -60 0 1 {name=p1 lab=TOP}
C {devices/iopin.sym} -200 -40 0 1 {name=p2 lab=BOT}
