v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock path timing, supply sensitivity and power} -600 -560 0 0 0.5 0.5 {}
T {CLK is a clean 50 MHz clock from 0 to vdd. The two lower instances share CLK and the loads, and only their VDDL pin moves (1.1 V and 1.3 V).} -600 -520 0 0 0.3 0.3 {}
T {Each instance has its own supplies, so the power of the main instance is read from Vddl and Vddh alone. Loads: P1T 40 fF, P1B 48 fF (24 select gates), P2 20 fF.} -600 -490 0 0 0.3 0.3 {}
T {shared sources} -600 -420 0 0 0.3 0.3 {}
C {devices/vsource.sym} -560 -340 0 0 {name=Vclk value="PULSE(0 \{vdd\} 5n 50p 50p 9.95n 20n)"}
C {devices/lab_pin.sym} -560 -370 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -560 -310 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -480 -340 0 0 {name=Vss value="0"}
C {devices/lab_pin.sym} -480 -370 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -480 -310 0 0 {name=l4 lab=0}
T {VDDL at vdd} -600 -240 0 0 0.3 0.3 {}
C {devices/vsource.sym} -560 -160 0 0 {name=Vddl value="dc \{vdd\}"}
C {devices/lab_pin.sym} -560 -190 0 0 {name=l5 lab=vddl}
C {devices/lab_pin.sym} -560 -130 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -480 -160 0 0 {name=Vddh value="dc \{vddh\}"}
C {devices/lab_pin.sym} -480 -190 0 0 {name=l7 lab=vddh}
C {devices/lab_pin.sym} -480 -130 0 0 {name=l8 lab=0}
C {xschem/clock_path.sym} -200 -120 0 0 {name=Xmain}
C {devices/lab_pin.sym} -300 -120 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} -100 -150 0 1 {name=l10 lab=p1t}
C {devices/lab_pin.sym} -100 -120 0 1 {name=l11 lab=p1b}
C {devices/lab_pin.sym} -100 -90 0 1 {name=l12 lab=p2}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l13 lab=vddl}
C {devices/lab_pin.sym} -200 -200 0 0 {name=l14 lab=vddh}
C {devices/lab_pin.sym} -200 -40 0 0 {name=l15 lab=vss}
C {devices/capa.sym} 0 -120 0 0 {name=Cp1t value=40f}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l16 lab=p1t}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l17 lab=0}
C {devices/capa.sym} 80 -120 0 0 {name=Cp1b value=48f}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l18 lab=p1b}
C {devices/lab_pin.sym} 80 -90 0 0 {name=l19 lab=0}
C {devices/capa.sym} 160 -120 0 0 {name=Cp2 value=20f}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l20 lab=p2}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l21 lab=0}
T {VDDL at 1.1 V} -600 80 0 0 0.3 0.3 {}
C {devices/vsource.sym} -560 160 0 0 {name=Vddl_low value="dc 1.1"}
C {devices/lab_pin.sym} -560 130 0 0 {name=l22 lab=vddl_low}
C {devices/lab_pin.sym} -560 190 0 0 {name=l23 lab=0}
C {devices/vsource.sym} -480 160 0 0 {name=Vddh_low value="dc \{vddh\}"}
C {devices/lab_pin.sym} -480 130 0 0 {name=l24 lab=vddh_low}
C {devices/lab_pin.sym} -480 190 0 0 {name=l25 lab=0}
C {xschem/clock_path.sym} -200 200 0 0 {name=Xlow}
C {devices/lab_pin.sym} -300 200 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} -100 170 0 1 {name=l27 lab=p1t_low}
C {devices/lab_pin.sym} -100 200 0 1 {name=l28 lab=p1b_low}
C {devices/lab_pin.sym} -100 230 0 1 {name=l29 lab=p2_low}
C {devices/lab_pin.sym} -240 120 0 0 {name=l30 lab=vddl_low}
C {devices/lab_pin.sym} -200 120 0 0 {name=l31 lab=vddh_low}
C {devices/lab_pin.sym} -200 280 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 0 200 0 0 {name=Cp1t_low value=40f}
C {devices/lab_pin.sym} 0 170 0 0 {name=l33 lab=p1t_low}
C {devices/lab_pin.sym} 0 230 0 0 {name=l34 lab=0}
C {devices/capa.sym} 80 200 0 0 {name=Cp1b_low value=48f}
C {devices/lab_pin.sym} 80 170 0 0 {name=l35 lab=p1b_low}
C {devices/lab_pin.sym} 80 230 0 0 {name=l36 lab=0}
C {devices/capa.sym} 160 200 0 0 {name=Cp2_low value=20f}
C {devices/lab_pin.sym} 160 170 0 0 {name=l37 lab=p2_low}
C {devices/lab_pin.sym} 160 230 0 0 {name=l38 lab=0}
T {VDDL at 1.3 V} -600 400 0 0 0.3 0.3 {}
C {devices/vsource.sym} -560 480 0 0 {name=Vddl_high value="dc 1.3"}
C {devices/lab_pin.sym} -560 450 0 0 {name=l39 lab=vddl_high}
C {devices/lab_pin.sym} -560 510 0 0 {name=l40 lab=0}
C {devices/vsource.sym} -480 480 0 0 {name=Vddh_high value="dc \{vddh\}"}
C {devices/lab_pin.sym} -480 450 0 0 {name=l41 lab=vddh_high}
C {devices/lab_pin.sym} -480 510 0 0 {name=l42 lab=0}
C {xschem/clock_path.sym} -200 520 0 0 {name=Xhigh}
C {devices/lab_pin.sym} -300 520 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} -100 490 0 1 {name=l44 lab=p1t_high}
C {devices/lab_pin.sym} -100 520 0 1 {name=l45 lab=p1b_high}
C {devices/lab_pin.sym} -100 550 0 1 {name=l46 lab=p2_high}
C {devices/lab_pin.sym} -240 440 0 0 {name=l47 lab=vddl_high}
C {devices/lab_pin.sym} -200 440 0 0 {name=l48 lab=vddh_high}
C {devices/lab_pin.sym} -200 600 0 0 {name=l49 lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=Cp1t_high value=40f}
C {devices/lab_pin.sym} 0 490 0 0 {name=l50 lab=p1t_high}
C {devices/lab_pin.sym} 0 550 0 0 {name=l51 lab=0}
C {devices/capa.sym} 80 520 0 0 {name=Cp1b_high value=48f}
C {devices/lab_pin.sym} 80 490 0 0 {name=l52 lab=p1b_high}
C {devices/lab_pin.sym} 80 550 0 0 {name=l53 lab=0}
C {devices/capa.sym} 160 520 0 0 {name=Cp2_high value=20f}
C {devices/lab_pin.sym} 160 490 0 0 {name=l54 lab=p2_high}
C {devices/lab_pin.sym} 160 550 0 0 {name=l55 lab=0}
C {devices/code_shown.sym} 300 -420 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vddh=3.3
"}
C {devices/code_shown.sym} 300 -220 0 0 {name=CONTROL only_toplevel=true
value="
* Tighten reltol so that an edge is timed to about 0.02 ps, because the
* default of 1e-3 (3 mV at 3.3 V) moves a crossing by about 0.2 ps.
.option reltol=1e-5
.tran 10p 45n
.control
run
* one warm-up cycle, then the measured cycle from the CLK rise at 25 ns
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata clock_timing.txt v(clk) v(vddl) v(vddh) v(p1t) v(p1b) v(p2) i(Vddl) i(Vddh) v(p1t_low) v(p1t_high) v(vddl_low) v(vddl_high)
.endc
"}
