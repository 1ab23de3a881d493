v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top_switch: the top-plate switch of one side, from the top plate to VCMT while P1T is high} -400 -500 0 0 0.5 0.5 {}
T {Drawn by python3 -m cerise_shift.schematic from cerise_shift/schematic.py; edit that file, not this one.} -400 -460 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=TOP}
C {devices/ipin.sym} -600 20 0 0 {name=p2 lab=P1T}
C {devices/iopin.sym} -600 40 0 0 {name=p3 lab=VCMT}
C {devices/iopin.sym} -600 60 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=0.45u w=20u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=P1T}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VCMT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
