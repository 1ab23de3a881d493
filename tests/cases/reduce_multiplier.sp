* one hv NMOS finger with m=4, the same four fingers as one device, and one finger alone
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
Vjoined d1 0 1
Vfingers d2 0 1
Vone d3 0 1
Vg g 0 2
X1 d1 g 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2u ps=2u m=4
X2 d2 g 0 0 sg13_hv_nmos w=4u l=0.45u ng=4 ad=1.2p as=1.2p pd=8u ps=8u
X3 d3 g 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2u ps=2u
.control
op
print i(Vjoined) i(Vfingers) i(Vone)
.endc
.end
