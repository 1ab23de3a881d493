v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iq_channel: one channel of the I/Q phase-shifting sampler} -400 -500 0 0 0.5 0.5 {}
T {Drawn by python3 -m cerise_shift.schematic from cerise_shift/schematic.py; edit that file, not this one.} -400 -460 0 0 0.25 0.25 {}
T {OP is the N-side top plate and ON the P-side one, so OP - ON follows AP - AN at the 0 degree code.} -400 -430 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} -600 20 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=BN}
C {devices/opin.sym} -600 80 0 0 {name=p5 lab=OP}
C {devices/opin.sym} -600 100 0 0 {name=p6 lab=ON}
C {devices/ipin.sym} -600 120 0 0 {name=p7 lab=CLK}
C {devices/ipin.sym} -600 140 0 0 {name=p8 lab=T5}
C {devices/ipin.sym} -600 160 0 0 {name=p9 lab=T4}
C {devices/ipin.sym} -600 180 0 0 {name=p10 lab=T3}
C {devices/ipin.sym} -600 200 0 0 {name=p11 lab=T2}
C {devices/ipin.sym} -600 220 0 0 {name=p12 lab=T1}
C {devices/ipin.sym} -600 240 0 0 {name=p13 lab=T0}
C {devices/ipin.sym} -600 260 0 0 {name=p14 lab=R5}
C {devices/ipin.sym} -600 280 0 0 {name=p15 lab=R4}
C {devices/ipin.sym} -600 300 0 0 {name=p16 lab=R3}
C {devices/ipin.sym} -600 320 0 0 {name=p17 lab=R2}
C {devices/ipin.sym} -600 340 0 0 {name=p18 lab=R1}
C {devices/ipin.sym} -600 360 0 0 {name=p19 lab=R0}
C {devices/iopin.sym} -600 380 0 0 {name=p20 lab=VCM}
C {devices/iopin.sym} -600 400 0 0 {name=p21 lab=VCMT}
C {devices/iopin.sym} -600 420 0 0 {name=p22 lab=VDDL}
C {devices/iopin.sym} -600 440 0 0 {name=p23 lab=VDDH}
C {devices/iopin.sym} -600 460 0 0 {name=p24 lab=VSS}
C {xschem/mim_array.sym} 0 0 0 0 {name=XAP}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l1 lab=ON}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l2 lab=PB5}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l3 lab=PB4}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l4 lab=PB3}
C {devices/lab_pin.sym} -80 10 0 0 {name=l5 lab=PB2}
C {devices/lab_pin.sym} -80 30 0 0 {name=l6 lab=PB1}
C {devices/lab_pin.sym} -80 50 0 0 {name=l7 lab=PB0}
C {devices/lab_pin.sym} 80 40 0 1 {name=l8 lab=VCM}
C {devices/lab_pin.sym} 0 100 0 1 {name=l9 lab=VSS}
C {xschem/mim_array.sym} 260 0 0 0 {name=XAN}
C {devices/lab_pin.sym} 340 -40 0 1 {name=l10 lab=OP}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l11 lab=NB5}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l12 lab=NB4}
C {devices/lab_pin.sym} 180 -10 0 1 {name=l13 lab=NB3}
C {devices/lab_pin.sym} 180 10 0 1 {name=l14 lab=NB2}
C {devices/lab_pin.sym} 180 30 0 1 {name=l15 lab=NB1}
C {devices/lab_pin.sym} 180 50 0 1 {name=l16 lab=NB0}
C {devices/lab_pin.sym} 340 40 0 1 {name=l17 lab=VCM}
C {devices/lab_pin.sym} 260 100 0 1 {name=l18 lab=VSS}
C {xschem/top_switch.sym} 520 0 0 0 {name=XTP}
C {devices/lab_pin.sym} 600 -10 0 1 {name=l19 lab=ON}
C {devices/lab_pin.sym} 440 -10 0 1 {name=l20 lab=P1T}
C {devices/lab_pin.sym} 440 10 0 1 {name=l21 lab=VCMT}
C {devices/lab_pin.sym} 480 50 0 1 {name=l22 lab=VSS}
C {xschem/top_switch.sym} 780 0 0 0 {name=XTN}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l23 lab=OP}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l24 lab=P1T}
C {devices/lab_pin.sym} 700 10 0 1 {name=l25 lab=VCMT}
C {devices/lab_pin.sym} 740 50 0 1 {name=l26 lab=VSS}
C {xschem/clock_path.sym} 1040 0 0 0 {name=XCLK}
C {devices/lab_pin.sym} 940 0 0 1 {name=l27 lab=CLK}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l28 lab=P1T}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l29 lab=P1B}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l30 lab=P2}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l31 lab=VDDL}
C {devices/lab_pin.sym} 1040 -80 0 1 {name=l32 lab=VDDH}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l33 lab=VSS}
C {xschem/hold_logic.sym} 1300 0 0 0 {name=XHOLD}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l34 lab=P1B}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l35 lab=P2}
C {devices/lab_pin.sym} 1380 -20 0 1 {name=l36 lab=P1BD}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l37 lab=P1BDB}
C {devices/lab_pin.sym} 1380 20 0 1 {name=l38 lab=HOLD}
C {devices/lab_pin.sym} 1260 -60 0 1 {name=l39 lab=VDDH}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l40 lab=VSS}
C {xschem/ls_code.sym} 1560 0 0 0 {name=XLT5}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l41 lab=T5}
C {devices/lab_pin.sym} 1640 -20 0 1 {name=l42 lab=TQ5}
C {devices/lab_pin.sym} 1640 20 0 1 {name=l43 lab=TQB5}
C {devices/lab_pin.sym} 1530 -70 0 1 {name=l44 lab=VDDL}
C {devices/lab_pin.sym} 1570 -70 0 1 {name=l45 lab=VDDH}
C {devices/lab_pin.sym} 1560 70 0 1 {name=l46 lab=VSS}
C {xschem/ls_code.sym} 1820 0 0 0 {name=XLT4}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l47 lab=T4}
C {devices/lab_pin.sym} 1900 -20 0 1 {name=l48 lab=TQ4}
C {devices/lab_pin.sym} 1900 20 0 1 {name=l49 lab=TQB4}
C {devices/lab_pin.sym} 1790 -70 0 1 {name=l50 lab=VDDL}
C {devices/lab_pin.sym} 1830 -70 0 1 {name=l51 lab=VDDH}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l52 lab=VSS}
C {xschem/ls_code.sym} 0 240 0 0 {name=XLT3}
C {devices/lab_pin.sym} -80 240 0 0 {name=l53 lab=T3}
C {devices/lab_pin.sym} 80 220 0 1 {name=l54 lab=TQ3}
C {devices/lab_pin.sym} 80 260 0 1 {name=l55 lab=TQB3}
C {devices/lab_pin.sym} -30 170 0 0 {name=l56 lab=VDDL}
C {devices/lab_pin.sym} 10 170 0 1 {name=l57 lab=VDDH}
C {devices/lab_pin.sym} 0 310 0 1 {name=l58 lab=VSS}
C {xschem/ls_code.sym} 260 240 0 0 {name=XLT2}
C {devices/lab_pin.sym} 180 240 0 1 {name=l59 lab=T2}
C {devices/lab_pin.sym} 340 220 0 1 {name=l60 lab=TQ2}
C {devices/lab_pin.sym} 340 260 0 1 {name=l61 lab=TQB2}
C {devices/lab_pin.sym} 230 170 0 1 {name=l62 lab=VDDL}
C {devices/lab_pin.sym} 270 170 0 1 {name=l63 lab=VDDH}
C {devices/lab_pin.sym} 260 310 0 1 {name=l64 lab=VSS}
C {xschem/ls_code.sym} 520 240 0 0 {name=XLT1}
C {devices/lab_pin.sym} 440 240 0 1 {name=l65 lab=T1}
C {devices/lab_pin.sym} 600 220 0 1 {name=l66 lab=TQ1}
C {devices/lab_pin.sym} 600 260 0 1 {name=l67 lab=TQB1}
C {devices/lab_pin.sym} 490 170 0 1 {name=l68 lab=VDDL}
C {devices/lab_pin.sym} 530 170 0 1 {name=l69 lab=VDDH}
C {devices/lab_pin.sym} 520 310 0 1 {name=l70 lab=VSS}
C {xschem/ls_code.sym} 780 240 0 0 {name=XLT0}
C {devices/lab_pin.sym} 700 240 0 1 {name=l71 lab=T0}
C {devices/lab_pin.sym} 860 220 0 1 {name=l72 lab=TQ0}
C {devices/lab_pin.sym} 860 260 0 1 {name=l73 lab=TQB0}
C {devices/lab_pin.sym} 750 170 0 1 {name=l74 lab=VDDL}
C {devices/lab_pin.sym} 790 170 0 1 {name=l75 lab=VDDH}
C {devices/lab_pin.sym} 780 310 0 1 {name=l76 lab=VSS}
C {xschem/ls_code.sym} 1040 240 0 0 {name=XLR5}
C {devices/lab_pin.sym} 960 240 0 1 {name=l77 lab=R5}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l78 lab=RQ5}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l79 lab=RQB5}
C {devices/lab_pin.sym} 1010 170 0 1 {name=l80 lab=VDDL}
C {devices/lab_pin.sym} 1050 170 0 1 {name=l81 lab=VDDH}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l82 lab=VSS}
C {xschem/ls_code.sym} 1300 240 0 0 {name=XLR4}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l83 lab=R4}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l84 lab=RQ4}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l85 lab=RQB4}
C {devices/lab_pin.sym} 1270 170 0 1 {name=l86 lab=VDDL}
C {devices/lab_pin.sym} 1310 170 0 1 {name=l87 lab=VDDH}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l88 lab=VSS}
C {xschem/ls_code.sym} 1560 240 0 0 {name=XLR3}
C {devices/lab_pin.sym} 1480 240 0 1 {name=l89 lab=R3}
C {devices/lab_pin.sym} 1640 220 0 1 {name=l90 lab=RQ3}
C {devices/lab_pin.sym} 1640 260 0 1 {name=l91 lab=RQB3}
C {devices/lab_pin.sym} 1530 170 0 1 {name=l92 lab=VDDL}
C {devices/lab_pin.sym} 1570 170 0 1 {name=l93 lab=VDDH}
C {devices/lab_pin.sym} 1560 310 0 1 {name=l94 lab=VSS}
C {xschem/ls_code.sym} 1820 240 0 0 {name=XLR2}
C {devices/lab_pin.sym} 1740 240 0 1 {name=l95 lab=R2}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l96 lab=RQ2}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l97 lab=RQB2}
C {devices/lab_pin.sym} 1790 170 0 1 {name=l98 lab=VDDL}
C {devices/lab_pin.sym} 1830 170 0 1 {name=l99 lab=VDDH}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l100 lab=VSS}
C {xschem/ls_code.sym} 0 480 0 0 {name=XLR1}
C {devices/lab_pin.sym} -80 480 0 0 {name=l101 lab=R1}
C {devices/lab_pin.sym} 80 460 0 1 {name=l102 lab=RQ1}
C {devices/lab_pin.sym} 80 500 0 1 {name=l103 lab=RQB1}
C {devices/lab_pin.sym} -30 410 0 0 {name=l104 lab=VDDL}
C {devices/lab_pin.sym} 10 410 0 1 {name=l105 lab=VDDH}
C {devices/lab_pin.sym} 0 550 0 1 {name=l106 lab=VSS}
C {xschem/ls_code.sym} 260 480 0 0 {name=XLR0}
C {devices/lab_pin.sym} 180 480 0 1 {name=l107 lab=R0}
C {devices/lab_pin.sym} 340 460 0 1 {name=l108 lab=RQ0}
C {devices/lab_pin.sym} 340 500 0 1 {name=l109 lab=RQB0}
C {devices/lab_pin.sym} 230 410 0 1 {name=l110 lab=VDDL}
C {devices/lab_pin.sym} 270 410 0 1 {name=l111 lab=VDDH}
C {devices/lab_pin.sym} 260 550 0 1 {name=l112 lab=VSS}
C {xschem/slice_16.sym} 520 480 0 0 {name=XS5}
C {devices/lab_pin.sym} 440 350 0 1 {name=l113 lab=P1BD}
C {devices/lab_pin.sym} 440 370 0 1 {name=l114 lab=P1BDB}
C {devices/lab_pin.sym} 440 390 0 1 {name=l115 lab=TQ5}
C {devices/lab_pin.sym} 440 410 0 1 {name=l116 lab=TQB5}
C {devices/lab_pin.sym} 440 430 0 1 {name=l117 lab=RQ5}
C {devices/lab_pin.sym} 440 450 0 1 {name=l118 lab=RQB5}
C {devices/lab_pin.sym} 440 470 0 1 {name=l119 lab=AP}
C {devices/lab_pin.sym} 440 490 0 1 {name=l120 lab=AN}
C {devices/lab_pin.sym} 440 510 0 1 {name=l121 lab=BP}
C {devices/lab_pin.sym} 440 530 0 1 {name=l122 lab=BN}
C {devices/lab_pin.sym} 440 550 0 1 {name=l123 lab=HOLD}
C {devices/lab_pin.sym} 440 570 0 1 {name=l124 lab=VCM}
C {devices/lab_pin.sym} 440 590 0 1 {name=l125 lab=PB5}
C {devices/lab_pin.sym} 440 610 0 1 {name=l126 lab=NB5}
C {devices/lab_pin.sym} 600 350 0 1 {name=l127 lab=SEL5_OD}
C {devices/lab_pin.sym} 600 370 0 1 {name=l128 lab=SELB5_OD}
C {devices/lab_pin.sym} 600 390 0 1 {name=l129 lab=SEL5_OC}
C {devices/lab_pin.sym} 600 410 0 1 {name=l130 lab=SELB5_OC}
C {devices/lab_pin.sym} 600 430 0 1 {name=l131 lab=SEL5_XD}
C {devices/lab_pin.sym} 600 450 0 1 {name=l132 lab=SELB5_XD}
C {devices/lab_pin.sym} 600 470 0 1 {name=l133 lab=SEL5_XC}
C {devices/lab_pin.sym} 600 490 0 1 {name=l134 lab=SELB5_XC}
C {devices/lab_pin.sym} 480 310 0 1 {name=l135 lab=VDDH}
C {devices/lab_pin.sym} 480 650 0 1 {name=l136 lab=VSS}
C {xschem/slice_8.sym} 780 480 0 0 {name=XS4}
C {devices/lab_pin.sym} 700 350 0 1 {name=l137 lab=P1BD}
C {devices/lab_pin.sym} 700 370 0 1 {name=l138 lab=P1BDB}
C {devices/lab_pin.sym} 700 390 0 1 {name=l139 lab=TQ4}
C {devices/lab_pin.sym} 700 410 0 1 {name=l140 lab=TQB4}
C {devices/lab_pin.sym} 700 430 0 1 {name=l141 lab=RQ4}
C {devices/lab_pin.sym} 700 450 0 1 {name=l142 lab=RQB4}
C {devices/lab_pin.sym} 700 470 0 1 {name=l143 lab=AP}
C {devices/lab_pin.sym} 700 490 0 1 {name=l144 lab=AN}
C {devices/lab_pin.sym} 700 510 0 1 {name=l145 lab=BP}
C {devices/lab_pin.sym} 700 530 0 1 {name=l146 lab=BN}
C {devices/lab_pin.sym} 700 550 0 1 {name=l147 lab=HOLD}
C {devices/lab_pin.sym} 700 570 0 1 {name=l148 lab=VCM}
C {devices/lab_pin.sym} 700 590 0 1 {name=l149 lab=PB4}
C {devices/lab_pin.sym} 700 610 0 1 {name=l150 lab=NB4}
C {devices/lab_pin.sym} 860 350 0 1 {name=l151 lab=SEL4_OD}
C {devices/lab_pin.sym} 860 370 0 1 {name=l152 lab=SELB4_OD}
C {devices/lab_pin.sym} 860 390 0 1 {name=l153 lab=SEL4_OC}
C {devices/lab_pin.sym} 860 410 0 1 {name=l154 lab=SELB4_OC}
C {devices/lab_pin.sym} 860 430 0 1 {name=l155 lab=SEL4_XD}
C {devices/lab_pin.sym} 860 450 0 1 {name=l156 lab=SELB4_XD}
C {devices/lab_pin.sym} 860 470 0 1 {name=l157 lab=SEL4_XC}
C {devices/lab_pin.sym} 860 490 0 1 {name=l158 lab=SELB4_XC}
C {devices/lab_pin.sym} 740 310 0 1 {name=l159 lab=VDDH}
C {devices/lab_pin.sym} 740 650 0 1 {name=l160 lab=VSS}
C {xschem/slice_4.sym} 1040 480 0 0 {name=XS3}
C {devices/lab_pin.sym} 960 350 0 1 {name=l161 lab=P1BD}
C {devices/lab_pin.sym} 960 370 0 1 {name=l162 lab=P1BDB}
C {devices/lab_pin.sym} 960 390 0 1 {name=l163 lab=TQ3}
C {devices/lab_pin.sym} 960 410 0 1 {name=l164 lab=TQB3}
C {devices/lab_pin.sym} 960 430 0 1 {name=l165 lab=RQ3}
C {devices/lab_pin.sym} 960 450 0 1 {name=l166 lab=RQB3}
C {devices/lab_pin.sym} 960 470 0 1 {name=l167 lab=AP}
C {devices/lab_pin.sym} 960 490 0 1 {name=l168 lab=AN}
C {devices/lab_pin.sym} 960 510 0 1 {name=l169 lab=BP}
C {devices/lab_pin.sym} 960 530 0 1 {name=l170 lab=BN}
C {devices/lab_pin.sym} 960 550 0 1 {name=l171 lab=HOLD}
C {devices/lab_pin.sym} 960 570 0 1 {name=l172 lab=VCM}
C {devices/lab_pin.sym} 960 590 0 1 {name=l173 lab=PB3}
C {devices/lab_pin.sym} 960 610 0 1 {name=l174 lab=NB3}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l175 lab=SEL3_OD}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l176 lab=SELB3_OD}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l177 lab=SEL3_OC}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l178 lab=SELB3_OC}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l179 lab=SEL3_XD}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l180 lab=SELB3_XD}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l181 lab=SEL3_XC}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l182 lab=SELB3_XC}
C {devices/lab_pin.sym} 1000 310 0 1 {name=l183 lab=VDDH}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l184 lab=VSS}
C {xschem/slice_2.sym} 1300 480 0 0 {name=XS2}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l185 lab=P1BD}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l186 lab=P1BDB}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l187 lab=TQ2}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l188 lab=TQB2}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l189 lab=RQ2}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l190 lab=RQB2}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l191 lab=AP}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l192 lab=AN}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l193 lab=BP}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l194 lab=BN}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l195 lab=HOLD}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l196 lab=VCM}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l197 lab=PB2}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l198 lab=NB2}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l199 lab=SEL2_OD}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l200 lab=SELB2_OD}
C {devices/lab_pin.sym} 1380 390 0 1 {name=l201 lab=SEL2_OC}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l202 lab=SELB2_OC}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l203 lab=SEL2_XD}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l204 lab=SELB2_XD}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l205 lab=SEL2_XC}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l206 lab=SELB2_XC}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l207 lab=VDDH}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l208 lab=VSS}
C {xschem/slice_1.sym} 1560 480 0 0 {name=XS1}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l209 lab=P1BD}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l210 lab=P1BDB}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l211 lab=TQ1}
C {devices/lab_pin.sym} 1480 410 0 1 {name=l212 lab=TQB1}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l213 lab=RQ1}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l214 lab=RQB1}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l215 lab=AP}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l216 lab=AN}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l217 lab=BP}
C {devices/lab_pin.sym} 1480 530 0 1 {name=l218 lab=BN}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l219 lab=HOLD}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l220 lab=VCM}
C {devices/lab_pin.sym} 1480 590 0 1 {name=l221 lab=PB1}
C {devices/lab_pin.sym} 1480 610 0 1 {name=l222 lab=NB1}
C {devices/lab_pin.sym} 1640 350 0 1 {name=l223 lab=SEL1_OD}
C {devices/lab_pin.sym} 1640 370 0 1 {name=l224 lab=SELB1_OD}
C {devices/lab_pin.sym} 1640 390 0 1 {name=l225 lab=SEL1_OC}
C {devices/lab_pin.sym} 1640 410 0 1 {name=l226 lab=SELB1_OC}
C {devices/lab_pin.sym} 1640 430 0 1 {name=l227 lab=SEL1_XD}
C {devices/lab_pin.sym} 1640 450 0 1 {name=l228 lab=SELB1_XD}
C {devices/lab_pin.sym} 1640 470 0 1 {name=l229 lab=SEL1_XC}
C {devices/lab_pin.sym} 1640 490 0 1 {name=l230 lab=SELB1_XC}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l231 lab=VDDH}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l232 lab=VSS}
C {xschem/slice_1.sym} 1820 480 0 0 {name=XS0}
C {devices/lab_pin.sym} 1740 350 0 1 {name=l233 lab=P1BD}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l234 lab=P1BDB}
C {devices/lab_pin.sym} 1740 390 0 1 {name=l235 lab=TQ0}
C {devices/lab_pin.sym} 1740 410 0 1 {name=l236 lab=TQB0}
C {devices/lab_pin.sym} 1740 430 0 1 {name=l237 lab=RQ0}
C {devices/lab_pin.sym} 1740 450 0 1 {name=l238 lab=RQB0}
C {devices/lab_pin.sym} 1740 470 0 1 {name=l239 lab=AP}
C {devices/lab_pin.sym} 1740 490 0 1 {name=l240 lab=AN}
C {devices/lab_pin.sym} 1740 510 0 1 {name=l241 lab=BP}
C {devices/lab_pin.sym} 1740 530 0 1 {name=l242 lab=BN}
C {devices/lab_pin.sym} 1740 550 0 1 {name=l243 lab=HOLD}
C {devices/lab_pin.sym} 1740 570 0 1 {name=l244 lab=VCM}
C {devices/lab_pin.sym} 1740 590 0 1 {name=l245 lab=PB0}
C {devices/lab_pin.sym} 1740 610 0 1 {name=l246 lab=NB0}
C {devices/lab_pin.sym} 1900 350 0 1 {name=l247 lab=SEL0_OD}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l248 lab=SELB0_OD}
C {devices/lab_pin.sym} 1900 390 0 1 {name=l249 lab=SEL0_OC}
C {devices/lab_pin.sym} 1900 410 0 1 {name=l250 lab=SELB0_OC}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l251 lab=SEL0_XD}
C {devices/lab_pin.sym} 1900 450 0 1 {name=l252 lab=SELB0_XD}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l253 lab=SEL0_XC}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l254 lab=SELB0_XC}
C {devices/lab_pin.sym} 1780 310 0 1 {name=l255 lab=VDDH}
C {devices/lab_pin.sym} 1780 650 0 1 {name=l256 lab=VSS}
