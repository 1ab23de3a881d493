v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate tracking time constant} -400 -360 0 0 0.5 0.5 {}
T {Each gate drives its share of the unit array (50 fF a unit) from a 1 V input step about 1.65 V.} -400 -320 0 0 0.3 0.3 {}
C {devices/vsource.sym} -360 -160 0 0 {name=Vddh value="dc \{vddh\}"}
C {devices/lab_pin.sym} -360 -190 0 0 {name=l1 lab=vddh}
C {devices/lab_pin.sym} -360 -130 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -280 -160 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} -280 -190 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -200 -160 0 0 {name=Ven value="dc \{vddh\}"}
C {devices/lab_pin.sym} -200 -190 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -120 -160 0 0 {name=Venb value=0}
C {devices/lab_pin.sym} -120 -190 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} -120 -130 0 0 {name=l8 lab=0}
T {1-unit gate} -400 -60 0 0 0.3 0.3 {}
C {devices/vsource.sym} -360 40 0 0 {name=Va1 value="PWL(0 1.15 1n 1.15 1.001n 2.15 4n 2.15 4.001n 1.15)"}
C {devices/lab_pin.sym} -360 10 0 0 {name=l9 lab=a1}
C {devices/lab_pin.sym} -360 70 0 0 {name=l10 lab=0}
C {xschem/tgate_1u.sym} -160 40 0 0 {name=Xunit1}
C {devices/lab_pin.sym} -240 20 0 0 {name=l11 lab=a1}
C {devices/lab_pin.sym} -80 20 0 1 {name=l12 lab=b1}
C {devices/lab_pin.sym} -240 60 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} -240 80 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l15 lab=vddh}
C {devices/lab_pin.sym} -160 110 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 0 40 0 0 {name=Cload1 value=50f}
C {devices/lab_pin.sym} 0 10 0 0 {name=l17 lab=b1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l18 lab=0}
T {16-unit gate} -400 160 0 0 0.3 0.3 {}
C {devices/vsource.sym} -360 260 0 0 {name=Va16 value="PWL(0 1.15 1n 1.15 1.001n 2.15 4n 2.15 4.001n 1.15)"}
C {devices/lab_pin.sym} -360 230 0 0 {name=l19 lab=a16}
C {devices/lab_pin.sym} -360 290 0 0 {name=l20 lab=0}
C {xschem/tgate_16u.sym} -160 260 0 0 {name=Xunit16}
C {devices/lab_pin.sym} -240 240 0 0 {name=l21 lab=a16}
C {devices/lab_pin.sym} -80 240 0 1 {name=l22 lab=b16}
C {devices/lab_pin.sym} -240 280 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} -240 300 0 0 {name=l24 lab=enb}
C {devices/lab_pin.sym} -160 190 0 0 {name=l25 lab=vddh}
C {devices/lab_pin.sym} -160 330 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 0 260 0 0 {name=Cload16 value=800f}
C {devices/lab_pin.sym} 0 230 0 0 {name=l27 lab=b16}
C {devices/lab_pin.sym} 0 290 0 0 {name=l28 lab=0}
C {devices/code_shown.sym} 160 -340 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vddh=3.3
"}
C {devices/code_shown.sym} 160 -120 0 0 {name=CONTROL only_toplevel=true
value="
.tran 0.5p 7n
.control
run
* 63.2 % of the step, up and down
meas tran rise1 when v(b1)=1.782 rise=1
meas tran fall1 when v(b1)=1.518 fall=1
meas tran rise16 when v(b16)=1.782 rise=1
meas tran fall16 when v(b16)=1.518 fall=1
let tau_1u_ps = 1e12 * max(rise1 - 1.0005e-9, fall1 - 4.0005e-9)
let tau_16u_ps = 1e12 * max(rise16 - 1.0005e-9, fall16 - 4.0005e-9)
print tau_1u_ps tau_16u_ps
.endc
"}
