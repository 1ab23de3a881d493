v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code-bit level shifter delay} -600 -400 0 0 0.5 0.5 {}
T {D steps from 0 to vdd at 1 ns and back at 11 ns. Q and QB each drive two select-gate inputs (5 fF).} -600 -360 0 0 0.3 0.3 {}
C {devices/vsource.sym} -560 -200 0 0 {name=Vd value="PULSE(0 \{vdd\} 1n 50p 50p 9.95n 40n)"}
C {devices/lab_pin.sym} -560 -230 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} -560 -170 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -480 -200 0 0 {name=Vddl value="dc \{vdd\}"}
C {devices/lab_pin.sym} -480 -230 0 0 {name=l3 lab=vddl}
C {devices/lab_pin.sym} -480 -170 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -400 -200 0 0 {name=Vddh value="dc \{vddh\}"}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l5 lab=vddh}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -320 -200 0 0 {name=Vss value="0"}
C {devices/lab_pin.sym} -320 -230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -320 -170 0 0 {name=l8 lab=0}
C {xschem/ls_code.sym} -200 40 0 0 {name=Xdut}
C {devices/lab_pin.sym} -280 40 0 0 {name=l9 lab=d}
C {devices/lab_pin.sym} -120 20 0 1 {name=l10 lab=q}
C {devices/lab_pin.sym} -120 60 0 1 {name=l11 lab=qb}
C {devices/lab_pin.sym} -230 -30 0 0 {name=l12 lab=vddl}
C {devices/lab_pin.sym} -190 -30 0 0 {name=l13 lab=vddh}
C {devices/lab_pin.sym} -200 110 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 0 40 0 0 {name=Cq value=5f}
C {devices/lab_pin.sym} 0 10 0 0 {name=l15 lab=q}
C {devices/lab_pin.sym} 0 70 0 0 {name=l16 lab=0}
C {devices/capa.sym} 80 40 0 0 {name=Cqb value=5f}
C {devices/lab_pin.sym} 80 10 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 80 70 0 0 {name=l18 lab=0}
C {devices/code_shown.sym} 300 -400 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vddh=3.3
"}
C {devices/code_shown.sym} 300 -200 0 0 {name=CONTROL only_toplevel=true
value="
* Tighten reltol so that an edge is timed to about 0.02 ps, as in the clock bench.
.option reltol=1e-5
.tran 10p 21n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ls_code_delay.txt v(d) v(q) v(qb) v(vddl) v(vddh)
.endc
"}
