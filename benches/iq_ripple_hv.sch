v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel VDDH ripple testbench} -400 -500 0 0 0.5 0.5 {}
T {Drawn by python3 -m cerise_shift.schematic from cerise_shift/schematic.py; edit that file, not this one.} -400 -460 0 0 0.25 0.25 {}
T {The Q role at the 0 degree code, tones at 15/32 of the sample rate and 100 mV of ripple at 3/32 on VDDH, a warm-up cycle and 32 samples.} -400 -430 0 0 0.3 0.3 {}
C {xschem/iq_channel.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l1 lab=ap}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l2 lab=an}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l3 lab=bp}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l4 lab=bn}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l5 lab=op}
C {devices/lab_pin.sym} 80 -140 0 1 {name=l6 lab=on}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l8 lab=t5}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l9 lab=t4}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l10 lab=t3}
C {devices/lab_pin.sym} -80 0 0 0 {name=l11 lab=t2}
C {devices/lab_pin.sym} -80 20 0 0 {name=l12 lab=t1}
C {devices/lab_pin.sym} -80 40 0 0 {name=l13 lab=t0}
C {devices/lab_pin.sym} -80 60 0 0 {name=l14 lab=r5}
C {devices/lab_pin.sym} -80 80 0 0 {name=l15 lab=r4}
C {devices/lab_pin.sym} -80 100 0 0 {name=l16 lab=r3}
C {devices/lab_pin.sym} -80 120 0 0 {name=l17 lab=r2}
C {devices/lab_pin.sym} -80 140 0 0 {name=l18 lab=r1}
C {devices/lab_pin.sym} -80 160 0 0 {name=l19 lab=r0}
C {devices/lab_pin.sym} 80 -120 0 1 {name=l20 lab=vcm}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l21 lab=vcmt}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l22 lab=vddl}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l23 lab=vddh}
C {devices/lab_pin.sym} -40 200 0 0 {name=l24 lab=vss}
C {devices/vsource.sym} 260 0 0 0 {name=Vddl value="PWL(0 0 1n \{vdd\})"}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l25 lab=vddl}
C {devices/lab_pin.sym} 260 30 0 1 {name=l26 lab=0}
C {devices/vsource.sym} 520 0 0 0 {name=Vddh_ripple value="SIN(0 0.1 4687500)"}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l27 lab=vddh}
C {devices/lab_pin.sym} 520 30 0 1 {name=l28 lab=vddh_dc}
C {devices/vsource.sym} 780 0 0 0 {name=Vddh value="PWL(0 0 1n \{vddh\})"}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l29 lab=vddh_dc}
C {devices/lab_pin.sym} 780 30 0 1 {name=l30 lab=0}
C {devices/vsource.sym} 1040 0 0 0 {name=Vvss value="0"}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l32 lab=0}
C {devices/vsource.sym} 1300 0 0 0 {name=Vvcm value="PWL(0 0 1n 1.65)"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l33 lab=vcm}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l34 lab=0}
C {devices/vsource.sym} 1560 0 0 0 {name=Vvcmt value="PWL(0 0 1n 1.0)"}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l35 lab=vcmt}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l36 lab=0}
C {devices/vsource.sym} 1820 0 0 0 {name=Vclk value="PULSE(0 \{vdd\} 10n 50p 50p 9.95n 20n)"}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l37 lab=clk}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l38 lab=0}
C {devices/vsource.sym} 0 240 0 0 {name=Vap value="SIN(0 0.5 23437500 0 0 0)"}
C {devices/lab_pin.sym} 0 210 0 1 {name=l39 lab=ap}
C {devices/lab_pin.sym} 0 270 0 1 {name=l40 lab=ap_cm}
C {devices/vsource.sym} 260 240 0 0 {name=Vap_cm value="PWL(0 0 1n 1.65)"}
C {devices/lab_pin.sym} 260 210 0 1 {name=l41 lab=ap_cm}
C {devices/lab_pin.sym} 260 270 0 1 {name=l42 lab=0}
C {devices/vsource.sym} 520 240 0 0 {name=Van value="SIN(0 0.5 23437500 0 0 180)"}
C {devices/lab_pin.sym} 520 210 0 1 {name=l43 lab=an}
C {devices/lab_pin.sym} 520 270 0 1 {name=l44 lab=an_cm}
C {devices/vsource.sym} 780 240 0 0 {name=Van_cm value="PWL(0 0 1n 1.65)"}
C {devices/lab_pin.sym} 780 210 0 1 {name=l45 lab=an_cm}
C {devices/lab_pin.sym} 780 270 0 1 {name=l46 lab=0}
C {devices/vsource.sym} 1040 240 0 0 {name=Vbp value="SIN(0 0.5 23437500 0 0 90)"}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l47 lab=bp}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l48 lab=bp_cm}
C {devices/vsource.sym} 1300 240 0 0 {name=Vbp_cm value="PWL(0 0 1n 1.65)"}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l49 lab=bp_cm}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l50 lab=0}
C {devices/vsource.sym} 1560 240 0 0 {name=Vbn value="SIN(0 0.5 23437500 0 0 270)"}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l51 lab=bn}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l52 lab=bn_cm}
C {devices/vsource.sym} 1820 240 0 0 {name=Vbn_cm value="PWL(0 0 1n 1.65)"}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l53 lab=bn_cm}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l54 lab=0}
C {devices/vsource.sym} 0 480 0 0 {name=Vt5 value="PWL(0 0)"}
C {devices/lab_pin.sym} 0 450 0 1 {name=l55 lab=t5}
C {devices/lab_pin.sym} 0 510 0 1 {name=l56 lab=0}
C {devices/vsource.sym} 260 480 0 0 {name=Vt4 value="PWL(0 0)"}
C {devices/lab_pin.sym} 260 450 0 1 {name=l57 lab=t4}
C {devices/lab_pin.sym} 260 510 0 1 {name=l58 lab=0}
C {devices/vsource.sym} 520 480 0 0 {name=Vt3 value="PWL(0 0)"}
C {devices/lab_pin.sym} 520 450 0 1 {name=l59 lab=t3}
C {devices/lab_pin.sym} 520 510 0 1 {name=l60 lab=0}
C {devices/vsource.sym} 780 480 0 0 {name=Vt2 value="PWL(0 0)"}
C {devices/lab_pin.sym} 780 450 0 1 {name=l61 lab=t2}
C {devices/lab_pin.sym} 780 510 0 1 {name=l62 lab=0}
C {devices/vsource.sym} 1040 480 0 0 {name=Vt1 value="PWL(0 0)"}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l63 lab=t1}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l64 lab=0}
C {devices/vsource.sym} 1300 480 0 0 {name=Vt0 value="PWL(0 0)"}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l65 lab=t0}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l66 lab=0}
C {devices/vsource.sym} 1560 480 0 0 {name=Vr5 value="PWL(0 0)"}
C {devices/lab_pin.sym} 1560 450 0 1 {name=l67 lab=r5}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l68 lab=0}
C {devices/vsource.sym} 1820 480 0 0 {name=Vr4 value="PWL(0 0)"}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l69 lab=r4}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l70 lab=0}
C {devices/vsource.sym} 0 720 0 0 {name=Vr3 value="PWL(0 0)"}
C {devices/lab_pin.sym} 0 690 0 1 {name=l71 lab=r3}
C {devices/lab_pin.sym} 0 750 0 1 {name=l72 lab=0}
C {devices/vsource.sym} 260 720 0 0 {name=Vr2 value="PWL(0 0)"}
C {devices/lab_pin.sym} 260 690 0 1 {name=l73 lab=r2}
C {devices/lab_pin.sym} 260 750 0 1 {name=l74 lab=0}
C {devices/vsource.sym} 520 720 0 0 {name=Vr1 value="PWL(0 0)"}
C {devices/lab_pin.sym} 520 690 0 1 {name=l75 lab=r1}
C {devices/lab_pin.sym} 520 750 0 1 {name=l76 lab=0}
C {devices/vsource.sym} 780 720 0 0 {name=Vr0 value="PWL(0 0)"}
C {devices/lab_pin.sym} 780 690 0 1 {name=l77 lab=r0}
C {devices/lab_pin.sym} 780 750 0 1 {name=l78 lab=0}
C {devices/capa.sym} 1040 720 0 0 {name=Cop value=10f}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l79 lab=op}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 1300 720 0 0 {name=Con value=10f}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l81 lab=on}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l82 lab=vss}
C {devices/code_shown.sym} -400 -700 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddh=3.3
"}
C {devices/code_shown.sym} -400 -620 0 0 {name=CONTROL only_toplevel=true
value="
* Start from zero (uic): the operating point of the 13 level-shifter latches fails to
* converge at some corners, and the first 10 ns of tracking settle every node.
.option reltol=1e-3 klu
.tran 0.2n 662n uic
.save v(clk) v(op) v(on)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ripple_hv.txt v(clk) v(op) v(on)
rusage time traniter tranpoints
.endc
"}
