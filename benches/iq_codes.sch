v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel codes testbench} -400 -500 0 0 0.5 0.5 {}
T {Drawn by python3 -m cerise_shift.schematic from cerise_shift/schematic.py; edit that file, not this one.} -400 -460 0 0 0.25 0.25 {}
T {A warm-up and an offset cycle with both inputs at the common mode, an own-input and an other-input cycle of each of the 19 configurations, and a full-scale own-input and a common-mode cycle of the base configuration for the memory, with codes and inputs changed during hold.} -400 -430 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 520 0 0 0 {name=Vddh value="PWL(0 0 1n \{vddh\})"}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l27 lab=vddh}
C {devices/lab_pin.sym} 520 30 0 1 {name=l28 lab=0}
C {devices/vsource.sym} 780 0 0 0 {name=Vvss value="0"}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 780 30 0 1 {name=l30 lab=0}
C {devices/vsource.sym} 1040 0 0 0 {name=Vvcm value="PWL(0 0 1n 1.65)"}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l31 lab=vcm}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l32 lab=0}
C {devices/vsource.sym} 1300 0 0 0 {name=Vvcmt value="PWL(0 0 1n 1.0)"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l33 lab=vcmt}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l34 lab=0}
C {devices/vsource.sym} 1560 0 0 0 {name=Vclk value="PULSE(0 \{vdd\} 10n 50p 50p 9.95n 20n)"}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l35 lab=clk}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l36 lab=0}
C {devices/vsource.sym} 1820 0 0 0 {name=Vap value="PWL(0 0 1n 1.65 32n 1.65 32.1n 2.15 52n 2.15 52.1n 1.65 72n 1.65 72.1n 2.15 92n 2.15 92.1n 1.65 112n 1.65 112.1n 2.15 132n 2.15 132.1n 1.65 152n 1.65 152.1n 2.15 172n 2.15 172.1n 1.65 192n 1.65 192.1n 2.15 212n 2.15 212.1n 1.65 232n 1.65 232.1n 2.15 252n 2.15 252.1n 1.65 272n 1.65 272.1n 2.15 292n 2.15 292.1n 1.65 312n 1.65 312.1n 2.15 332n 2.15 332.1n 1.65 352n 1.65 352.1n 2.15 372n 2.15 372.1n 1.65 392n 1.65 392.1n 2.15 412n 2.15 412.1n 1.65 432n 1.65 432.1n 2.15 452n 2.15 452.1n 1.65 472n 1.65 472.1n 2.15 492n 2.15 492.1n 1.65 512n 1.65 512.1n 2.15 532n 2.15 532.1n 1.65 552n 1.65 552.1n 2.15 572n 2.15 572.1n 1.65 592n 1.65 592.1n 2.15 612n 2.15 612.1n 1.65 632n 1.65 632.1n 2.15 652n 2.15 652.1n 1.65 672n 1.65 672.1n 2.15 692n 2.15 692.1n 1.65 712n 1.65 712.1n 2.15 732n 2.15 732.1n 1.65 752n 1.65 752.1n 2.15 772n 2.15 772.1n 1.65 792n 1.65 792.1n 2.15 812n 2.15 812.1n 1.65)"}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l37 lab=ap}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l38 lab=0}
C {devices/vsource.sym} 0 240 0 0 {name=Van value="PWL(0 0 1n 1.65 32n 1.65 32.1n 1.15 52n 1.15 52.1n 1.65 72n 1.65 72.1n 1.15 92n 1.15 92.1n 1.65 112n 1.65 112.1n 1.15 132n 1.15 132.1n 1.65 152n 1.65 152.1n 1.15 172n 1.15 172.1n 1.65 192n 1.65 192.1n 1.15 212n 1.15 212.1n 1.65 232n 1.65 232.1n 1.15 252n 1.15 252.1n 1.65 272n 1.65 272.1n 1.15 292n 1.15 292.1n 1.65 312n 1.65 312.1n 1.15 332n 1.15 332.1n 1.65 352n 1.65 352.1n 1.15 372n 1.15 372.1n 1.65 392n 1.65 392.1n 1.15 412n 1.15 412.1n 1.65 432n 1.65 432.1n 1.15 452n 1.15 452.1n 1.65 472n 1.65 472.1n 1.15 492n 1.15 492.1n 1.65 512n 1.65 512.1n 1.15 532n 1.15 532.1n 1.65 552n 1.65 552.1n 1.15 572n 1.15 572.1n 1.65 592n 1.65 592.1n 1.15 612n 1.15 612.1n 1.65 632n 1.65 632.1n 1.15 652n 1.15 652.1n 1.65 672n 1.65 672.1n 1.15 692n 1.15 692.1n 1.65 712n 1.65 712.1n 1.15 732n 1.15 732.1n 1.65 752n 1.65 752.1n 1.15 772n 1.15 772.1n 1.65 792n 1.65 792.1n 1.15 812n 1.15 812.1n 1.65)"}
C {devices/lab_pin.sym} 0 210 0 1 {name=l39 lab=an}
C {devices/lab_pin.sym} 0 270 0 1 {name=l40 lab=0}
C {devices/vsource.sym} 260 240 0 0 {name=Vbp value="PWL(0 0 1n 1.65 52n 1.65 52.1n 2.15 72n 2.15 72.1n 1.65 92n 1.65 92.1n 2.15 112n 2.15 112.1n 1.65 132n 1.65 132.1n 2.15 152n 2.15 152.1n 1.65 172n 1.65 172.1n 2.15 192n 2.15 192.1n 1.65 212n 1.65 212.1n 2.15 232n 2.15 232.1n 1.65 252n 1.65 252.1n 2.15 272n 2.15 272.1n 1.65 292n 1.65 292.1n 2.15 312n 2.15 312.1n 1.65 332n 1.65 332.1n 2.15 352n 2.15 352.1n 1.65 372n 1.65 372.1n 2.15 392n 2.15 392.1n 1.65 412n 1.65 412.1n 2.15 432n 2.15 432.1n 1.65 452n 1.65 452.1n 2.15 472n 2.15 472.1n 1.65 492n 1.65 492.1n 2.15 512n 2.15 512.1n 1.65 532n 1.65 532.1n 2.15 552n 2.15 552.1n 1.65 572n 1.65 572.1n 2.15 592n 2.15 592.1n 1.65 612n 1.65 612.1n 2.15 632n 2.15 632.1n 1.65 652n 1.65 652.1n 2.15 672n 2.15 672.1n 1.65 692n 1.65 692.1n 2.15 712n 2.15 712.1n 1.65 732n 1.65 732.1n 2.15 752n 2.15 752.1n 1.65 772n 1.65 772.1n 2.15 792n 2.15 792.1n 1.65)"}
C {devices/lab_pin.sym} 260 210 0 1 {name=l41 lab=bp}
C {devices/lab_pin.sym} 260 270 0 1 {name=l42 lab=0}
C {devices/vsource.sym} 520 240 0 0 {name=Vbn value="PWL(0 0 1n 1.65 52n 1.65 52.1n 1.15 72n 1.15 72.1n 1.65 92n 1.65 92.1n 1.15 112n 1.15 112.1n 1.65 132n 1.65 132.1n 1.15 152n 1.15 152.1n 1.65 172n 1.65 172.1n 1.15 192n 1.15 192.1n 1.65 212n 1.65 212.1n 1.15 232n 1.15 232.1n 1.65 252n 1.65 252.1n 1.15 272n 1.15 272.1n 1.65 292n 1.65 292.1n 1.15 312n 1.15 312.1n 1.65 332n 1.65 332.1n 1.15 352n 1.15 352.1n 1.65 372n 1.65 372.1n 1.15 392n 1.15 392.1n 1.65 412n 1.65 412.1n 1.15 432n 1.15 432.1n 1.65 452n 1.65 452.1n 1.15 472n 1.15 472.1n 1.65 492n 1.65 492.1n 1.15 512n 1.15 512.1n 1.65 532n 1.65 532.1n 1.15 552n 1.15 552.1n 1.65 572n 1.65 572.1n 1.15 592n 1.15 592.1n 1.65 612n 1.65 612.1n 1.15 632n 1.15 632.1n 1.65 652n 1.65 652.1n 1.15 672n 1.15 672.1n 1.65 692n 1.65 692.1n 1.15 712n 1.15 712.1n 1.65 732n 1.65 732.1n 1.15 752n 1.15 752.1n 1.65 772n 1.65 772.1n 1.15 792n 1.15 792.1n 1.65)"}
C {devices/lab_pin.sym} 520 210 0 1 {name=l43 lab=bn}
C {devices/lab_pin.sym} 520 270 0 1 {name=l44 lab=0}
C {devices/vsource.sym} 780 240 0 0 {name=Vt5 value="PWL(0 0 112n 0 112.1n \{vdd\} 192n \{vdd\} 192.1n 0)"}
C {devices/lab_pin.sym} 780 210 0 1 {name=l45 lab=t5}
C {devices/lab_pin.sym} 780 270 0 1 {name=l46 lab=0}
C {devices/vsource.sym} 1040 240 0 0 {name=Vt4 value="PWL(0 0 232n 0 232.1n \{vdd\} 312n \{vdd\} 312.1n 0)"}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l47 lab=t4}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l48 lab=0}
C {devices/vsource.sym} 1300 240 0 0 {name=Vt3 value="PWL(0 0 352n 0 352.1n \{vdd\} 432n \{vdd\} 432.1n 0)"}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l49 lab=t3}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l50 lab=0}
C {devices/vsource.sym} 1560 240 0 0 {name=Vt2 value="PWL(0 0 472n 0 472.1n \{vdd\} 552n \{vdd\} 552.1n 0)"}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l51 lab=t2}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l52 lab=0}
C {devices/vsource.sym} 1820 240 0 0 {name=Vt1 value="PWL(0 0 592n 0 592.1n \{vdd\} 672n \{vdd\} 672.1n 0)"}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l53 lab=t1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l54 lab=0}
C {devices/vsource.sym} 0 480 0 0 {name=Vt0 value="PWL(0 0 712n 0 712.1n \{vdd\} 792n \{vdd\} 792.1n 0)"}
C {devices/lab_pin.sym} 0 450 0 1 {name=l55 lab=t0}
C {devices/lab_pin.sym} 0 510 0 1 {name=l56 lab=0}
C {devices/vsource.sym} 260 480 0 0 {name=Vr5 value="PWL(0 0 72n 0 72.1n \{vdd\} 112n \{vdd\} 112.1n 0 152n 0 152.1n \{vdd\} 192n \{vdd\} 192.1n 0)"}
C {devices/lab_pin.sym} 260 450 0 1 {name=l57 lab=r5}
C {devices/lab_pin.sym} 260 510 0 1 {name=l58 lab=0}
C {devices/vsource.sym} 520 480 0 0 {name=Vr4 value="PWL(0 0 192n 0 192.1n \{vdd\} 232n \{vdd\} 232.1n 0 272n 0 272.1n \{vdd\} 312n \{vdd\} 312.1n 0)"}
C {devices/lab_pin.sym} 520 450 0 1 {name=l59 lab=r4}
C {devices/lab_pin.sym} 520 510 0 1 {name=l60 lab=0}
C {devices/vsource.sym} 780 480 0 0 {name=Vr3 value="PWL(0 0 312n 0 312.1n \{vdd\} 352n \{vdd\} 352.1n 0 392n 0 392.1n \{vdd\} 432n \{vdd\} 432.1n 0)"}
C {devices/lab_pin.sym} 780 450 0 1 {name=l61 lab=r3}
C {devices/lab_pin.sym} 780 510 0 1 {name=l62 lab=0}
C {devices/vsource.sym} 1040 480 0 0 {name=Vr2 value="PWL(0 0 432n 0 432.1n \{vdd\} 472n \{vdd\} 472.1n 0 512n 0 512.1n \{vdd\} 552n \{vdd\} 552.1n 0)"}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l63 lab=r2}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l64 lab=0}
C {devices/vsource.sym} 1300 480 0 0 {name=Vr1 value="PWL(0 0 552n 0 552.1n \{vdd\} 592n \{vdd\} 592.1n 0 632n 0 632.1n \{vdd\} 672n \{vdd\} 672.1n 0)"}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l65 lab=r1}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l66 lab=0}
C {devices/vsource.sym} 1560 480 0 0 {name=Vr0 value="PWL(0 0 672n 0 672.1n \{vdd\} 712n \{vdd\} 712.1n 0 752n 0 752.1n \{vdd\} 792n \{vdd\} 792.1n 0)"}
C {devices/lab_pin.sym} 1560 450 0 1 {name=l67 lab=r0}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l68 lab=0}
C {devices/capa.sym} 1820 480 0 0 {name=Cop value=10f}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l69 lab=op}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 0 720 0 0 {name=Con value=10f}
C {devices/lab_pin.sym} 0 690 0 1 {name=l71 lab=on}
C {devices/lab_pin.sym} 0 750 0 1 {name=l72 lab=vss}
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
.option reltol=1e-4 klu
.tran 0.2n 842n uic
.save v(clk) v(op) v(on)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata codes.txt v(clk) v(op) v(on)
rusage time traniter tranpoints
.endc
"}
