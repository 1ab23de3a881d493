* the order case from Magic and reduced, side by side at one operating point
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include order_full.spice
.include order_reduced.spice
Vfull dfull 0 1
Vreduced dreduced 0 1
Vg g 0 2
Xfull dfull g 0 order
Xreduced dreduced g 0 order_reduced
.control
op
print i(Vfull) i(Vreduced)
.endc
.end
