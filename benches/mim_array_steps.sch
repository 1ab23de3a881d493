v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit array step response} -600 -420 0 0 0.5 0.5 {}
T {Each group's bottom plate steps by 1 V alone, then every group together, while the top plate floats.} -600 -380 0 0 0.3 0.3 {}
C {xschem/mim_array.sym} 0 0 0 0 {name=Xarray}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l1 lab=top}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l2 lab=b16}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l3 lab=b8}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l4 lab=b4}
C {devices/lab_pin.sym} -80 10 0 0 {name=l5 lab=b2}
C {devices/lab_pin.sym} -80 30 0 0 {name=l6 lab=b1a}
C {devices/lab_pin.sym} -80 50 0 0 {name=l7 lab=b1b}
C {devices/lab_pin.sym} 80 40 0 1 {name=l8 lab=bd}
C {devices/lab_pin.sym} 0 100 0 1 {name=l9 lab=vss}
C {devices/vsource.sym} -600 -200 0 0 {name=Vb16 value="PWL(0 1.15 1n 1.15 1.01n 2.15 2n 2.15 2.01n 1.15 13n 1.15 13.01n 2.15)"}
C {devices/lab_pin.sym} -600 -230 0 0 {name=l10 lab=b16}
C {devices/gnd.sym} -600 -170 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} -510 -200 0 0 {name=Vb8 value="PWL(0 1.15 3n 1.15 3.01n 2.15 4n 2.15 4.01n 1.15 13n 1.15 13.01n 2.15)"}
C {devices/lab_pin.sym} -510 -230 0 0 {name=l12 lab=b8}
C {devices/gnd.sym} -510 -170 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} -420 -200 0 0 {name=Vb4 value="PWL(0 1.15 5n 1.15 5.01n 2.15 6n 2.15 6.01n 1.15 13n 1.15 13.01n 2.15)"}
C {devices/lab_pin.sym} -420 -230 0 0 {name=l14 lab=b4}
C {devices/gnd.sym} -420 -170 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} -330 -200 0 0 {name=Vb2 value="PWL(0 1.15 7n 1.15 7.01n 2.15 8n 2.15 8.01n 1.15 13n 1.15 13.01n 2.15)"}
C {devices/lab_pin.sym} -330 -230 0 0 {name=l16 lab=b2}
C {devices/gnd.sym} -330 -170 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} -240 -200 0 0 {name=Vb1a value="PWL(0 1.15 9n 1.15 9.01n 2.15 10n 2.15 10.01n 1.15 13n 1.15 13.01n 2.15)"}
C {devices/lab_pin.sym} -240 -230 0 0 {name=l18 lab=b1a}
C {devices/gnd.sym} -240 -170 0 0 {name=l19 lab=GND}
C {devices/vsource.sym} -150 -200 0 0 {name=Vb1b value="PWL(0 1.15 11n 1.15 11.01n 2.15 12n 2.15 12.01n 1.15 13n 1.15 13.01n 2.15)"}
C {devices/lab_pin.sym} -150 -230 0 0 {name=l20 lab=b1b}
C {devices/gnd.sym} -150 -170 0 0 {name=l21 lab=GND}
C {devices/vsource.sym} -60 -200 0 0 {name=Vbd value=1.65}
C {devices/lab_pin.sym} -60 -230 0 0 {name=l22 lab=bd}
C {devices/gnd.sym} -60 -170 0 0 {name=l23 lab=GND}
C {devices/vsource.sym} 30 -200 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 30 -230 0 0 {name=l24 lab=vss}
C {devices/gnd.sym} 30 -170 0 0 {name=l25 lab=GND}
C {devices/code_shown.sym} 200 -380 0 0 {name=CONTROL only_toplevel=true
value="
.tran 1p 14n uic
.ic v(top)=1.0
.control
run
* top-plate step of each group and of all together
meas tran before_b16 find v(top) at=0.9n
meas tran after_b16 find v(top) at=1.9n
meas tran before_b8 find v(top) at=2.9n
meas tran after_b8 find v(top) at=3.9n
meas tran before_b4 find v(top) at=4.9n
meas tran after_b4 find v(top) at=5.9n
meas tran before_b2 find v(top) at=6.9n
meas tran after_b2 find v(top) at=7.9n
meas tran before_b1a find v(top) at=8.9n
meas tran after_b1a find v(top) at=9.9n
meas tran before_b1b find v(top) at=10.9n
meas tran after_b1b find v(top) at=11.9n
meas tran before_all find v(top) at=12.9n
meas tran after_all find v(top) at=13.9n
let step_all = after_all - before_all
* gain over the 1 V bottom-plate step, and each group's share against its weight
let gain_db = 20 * log10(step_all / 1.0)
let error_b16_pct = 100 * abs((after_b16 - before_b16) / step_all * 32 / 16 - 1)
let error_b8_pct = 100 * abs((after_b8 - before_b8) / step_all * 32 / 8 - 1)
let error_b4_pct = 100 * abs((after_b4 - before_b4) / step_all * 32 / 4 - 1)
let error_b2_pct = 100 * abs((after_b2 - before_b2) / step_all * 32 / 2 - 1)
let error_b1a_pct = 100 * abs((after_b1a - before_b1a) / step_all * 32 / 1 - 1)
let error_b1b_pct = 100 * abs((after_b1b - before_b1b) / step_all * 32 / 1 - 1)
let weight_error_pct = max(max(max(error_b16_pct, error_b8_pct), max(error_b4_pct, error_b2_pct)), max(error_b1a_pct, error_b1b_pct))
print gain_db weight_error_pct error_b16_pct error_b8_pct error_b4_pct error_b2_pct error_b1a_pct error_b1b_pct
.endc
"}
C {devices/code_shown.sym} 200 -440 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerCAP.lib cap_typ
"}
