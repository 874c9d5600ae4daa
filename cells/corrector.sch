v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {corrector.sch  rising-edge trim, eight starved binary legs} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=IN}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=CODE7}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=CODE6}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=CODE5}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=CODE4}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=CODE3}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=CODE2}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=CODE1}
C {devices/ipin.sym} -400 80 0 0 {name=p13 lab=CODE0}
C {devices/opin.sym} -400 120 0 0 {name=p14 lab=OUT}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {about 2.5 uA from VBP into the unit reference} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VC}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=M2 W=8 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {lifts VC one lvt drop above VBL, cascodes hold QA and QB near 0.4 V} 40 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=VC}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=VC}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VBL}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3 W=24 L=1 nf=48 model=nfet_01v8 spiceprefix=X}
T {48 unit fingers, each leg finger carries 1/48 of M1} 40 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 lab=VBL}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=VBL}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MAP W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {fast precharge of X while IN is low} 540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=IN}
C {devices/lab_pin.sym} 520 30 0 1 {name=l15 lab=X}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 120 0 0 {name=MAK W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, keeps the leg drains off the ramp node} 540 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 90 0 1 {name=l17 lab=X}
C {devices/lab_pin.sym} 480 120 0 0 {name=l18 lab=VC}
C {devices/lab_pin.sym} 520 150 0 1 {name=l19 lab=QA}
C {devices/lab_pin.sym} 520 120 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MAB W=1.65 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {base leg, about 8 uA, sets the longest rising delay} 540 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 210 0 1 {name=l21 lab=QA}
C {devices/lab_pin.sym} 480 240 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 520 270 0 1 {name=l23 lab=RA}
C {devices/lab_pin.sym} 520 240 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MAL0 W=0.5 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {leg 0: one unit finger W=0.5 L=1, about 54 nA} 540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 330 0 1 {name=l25 lab=QA}
C {devices/lab_pin.sym} 480 360 0 0 {name=l26 lab=VBL}
C {devices/lab_pin.sym} 520 390 0 1 {name=l27 lab=AN0}
C {devices/lab_pin.sym} 520 360 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=MAS0 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {code switch, sized so every unit sees one drop} 540 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 450 0 1 {name=l29 lab=AN0}
C {devices/lab_pin.sym} 480 480 0 0 {name=l30 lab=CODE0}
C {devices/lab_pin.sym} 520 510 0 1 {name=l31 lab=RA}
C {devices/lab_pin.sym} 520 480 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MAL1 W=1.0 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
T {leg 1: 2 unit fingers W=0.5 L=1} 540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 1 {name=l33 lab=QA}
C {devices/lab_pin.sym} 480 600 0 0 {name=l34 lab=VBL}
C {devices/lab_pin.sym} 520 630 0 1 {name=l35 lab=AN1}
C {devices/lab_pin.sym} 520 600 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=MAS1 W=1.0 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 540 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 690 0 1 {name=l37 lab=AN1}
C {devices/lab_pin.sym} 480 720 0 0 {name=l38 lab=CODE1}
C {devices/lab_pin.sym} 520 750 0 1 {name=l39 lab=RA}
C {devices/lab_pin.sym} 520 720 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 840 0 0 {name=MAL2 W=2.0 L=1 nf=4 model=nfet_01v8 spiceprefix=X}
T {leg 2: 4 unit fingers W=0.5 L=1} 540 820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 810 0 1 {name=l41 lab=QA}
C {devices/lab_pin.sym} 480 840 0 0 {name=l42 lab=VBL}
C {devices/lab_pin.sym} 520 870 0 1 {name=l43 lab=AN2}
C {devices/lab_pin.sym} 520 840 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MAS2 W=2.0 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 540 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 930 0 1 {name=l45 lab=AN2}
C {devices/lab_pin.sym} 480 960 0 0 {name=l46 lab=CODE2}
C {devices/lab_pin.sym} 520 990 0 1 {name=l47 lab=RA}
C {devices/lab_pin.sym} 520 960 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1080 0 0 {name=MAL3 W=4.0 L=1 nf=8 model=nfet_01v8 spiceprefix=X}
T {leg 3: 8 unit fingers W=0.5 L=1} 540 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1050 0 1 {name=l49 lab=QA}
C {devices/lab_pin.sym} 480 1080 0 0 {name=l50 lab=VBL}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l51 lab=AN3}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MAS3 W=4.0 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 540 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l53 lab=AN3}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l54 lab=CODE3}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l55 lab=RA}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1320 0 0 {name=MAL4 W=8.0 L=1 nf=16 model=nfet_01v8 spiceprefix=X}
T {leg 4: 16 unit fingers W=0.5 L=1} 540 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1290 0 1 {name=l57 lab=QA}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l58 lab=VBL}
C {devices/lab_pin.sym} 520 1350 0 1 {name=l59 lab=AN4}
C {devices/lab_pin.sym} 520 1320 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1440 0 0 {name=MAS4 W=8.0 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 540 1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l61 lab=AN4}
C {devices/lab_pin.sym} 480 1440 0 0 {name=l62 lab=CODE4}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l63 lab=RA}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1560 0 0 {name=MAL5 W=16.0 L=1 nf=32 model=nfet_01v8 spiceprefix=X}
T {leg 5: 32 unit fingers W=0.5 L=1} 540 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l65 lab=QA}
C {devices/lab_pin.sym} 480 1560 0 0 {name=l66 lab=VBL}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l67 lab=AN5}
C {devices/lab_pin.sym} 520 1560 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1680 0 0 {name=MAS5 W=16.0 L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 540 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l69 lab=AN5}
C {devices/lab_pin.sym} 480 1680 0 0 {name=l70 lab=CODE5}
C {devices/lab_pin.sym} 520 1710 0 1 {name=l71 lab=RA}
C {devices/lab_pin.sym} 520 1680 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=MAL6 W=32.0 L=1 nf=64 model=nfet_01v8 spiceprefix=X}
T {leg 6: 64 unit fingers W=0.5 L=1} 540 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l73 lab=QA}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l74 lab=VBL}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l75 lab=AN6}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1920 0 0 {name=MAS6 W=32.0 L=0.15 nf=64 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 540 1900 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1890 0 1 {name=l77 lab=AN6}
C {devices/lab_pin.sym} 480 1920 0 0 {name=l78 lab=CODE6}
C {devices/lab_pin.sym} 520 1950 0 1 {name=l79 lab=RA}
C {devices/lab_pin.sym} 520 1920 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2040 0 0 {name=MAL7 W=64.0 L=1 nf=128 model=nfet_01v8 spiceprefix=X}
T {leg 7: 128 unit fingers W=0.5 L=1} 540 2020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 2010 0 1 {name=l81 lab=QA}
C {devices/lab_pin.sym} 480 2040 0 0 {name=l82 lab=VBL}
C {devices/lab_pin.sym} 520 2070 0 1 {name=l83 lab=AN7}
C {devices/lab_pin.sym} 520 2040 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2160 0 0 {name=MAS7 W=64.0 L=0.15 nf=128 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 540 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l85 lab=AN7}
C {devices/lab_pin.sym} 480 2160 0 0 {name=l86 lab=CODE7}
C {devices/lab_pin.sym} 520 2190 0 1 {name=l87 lab=RA}
C {devices/lab_pin.sym} 520 2160 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2280 0 0 {name=MAN W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {gates the stack, wide to keep the common source low} 540 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l89 lab=RA}
C {devices/lab_pin.sym} 480 2280 0 0 {name=l90 lab=IN}
C {devices/lab_pin.sym} 520 2310 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 520 2280 0 1 {name=l92 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MBP W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {fast precharge of Y, off once the rising edge is through} 1040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l94 lab=X2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l95 lab=Y}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 120 0 0 {name=MBK W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, keeps the leg drains off the ramp node} 1040 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l97 lab=Y}
C {devices/lab_pin.sym} 980 120 0 0 {name=l98 lab=VC}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l99 lab=QB}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MBB W=1.65 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {base leg, about 8 uA, sets the longest rising delay} 1040 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} 980 240 0 0 {name=l102 lab=VBN}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l103 lab=RB}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MBL0 W=0.5 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {leg 0: one unit finger W=0.5 L=1, about 54 nA} 1040 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l105 lab=QB}
C {devices/lab_pin.sym} 980 360 0 0 {name=l106 lab=VBL}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l107 lab=BN0}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MBS0 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {replica switch, fixed code sets the falling delay} 1040 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l109 lab=BN0}
C {devices/lab_pin.sym} 980 480 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l111 lab=RB}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MBL1 W=1.0 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
T {leg 1: 2 unit fingers W=0.5 L=1} 1040 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l113 lab=QB}
C {devices/lab_pin.sym} 980 600 0 0 {name=l114 lab=VBL}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l115 lab=BN1}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=MBS1 W=1.0 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 1040 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l117 lab=BN1}
C {devices/lab_pin.sym} 980 720 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l119 lab=RB}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MBL2 W=2.0 L=1 nf=4 model=nfet_01v8 spiceprefix=X}
T {leg 2: 4 unit fingers W=0.5 L=1} 1040 820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 810 0 1 {name=l121 lab=QB}
C {devices/lab_pin.sym} 980 840 0 0 {name=l122 lab=VBL}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l123 lab=BN2}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MBS2 W=2.0 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 1040 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l125 lab=BN2}
C {devices/lab_pin.sym} 980 960 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l127 lab=RB}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1080 0 0 {name=MBL3 W=4.0 L=1 nf=8 model=nfet_01v8 spiceprefix=X}
T {leg 3: 8 unit fingers W=0.5 L=1} 1040 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l129 lab=QB}
C {devices/lab_pin.sym} 980 1080 0 0 {name=l130 lab=VBL}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l131 lab=BN3}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MBS3 W=4.0 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 1040 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l133 lab=BN3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l135 lab=RB}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1320 0 0 {name=MBL4 W=8.0 L=1 nf=16 model=nfet_01v8 spiceprefix=X}
T {leg 4: 16 unit fingers W=0.5 L=1} 1040 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l137 lab=QB}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l138 lab=VBL}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=l139 lab=BN4}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1440 0 0 {name=MBS4 W=8.0 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 1040 1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1410 0 1 {name=l141 lab=BN4}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l143 lab=RB}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1560 0 0 {name=MBL5 W=16.0 L=1 nf=32 model=nfet_01v8 spiceprefix=X}
T {leg 5: 32 unit fingers W=0.5 L=1} 1040 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l145 lab=QB}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l146 lab=VBL}
C {devices/lab_pin.sym} 1020 1590 0 1 {name=l147 lab=BN5}
C {devices/lab_pin.sym} 1020 1560 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1680 0 0 {name=MBS5 W=16.0 L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 1040 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1650 0 1 {name=l149 lab=BN5}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 1020 1710 0 1 {name=l151 lab=RB}
C {devices/lab_pin.sym} 1020 1680 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MBL6 W=32.0 L=1 nf=64 model=nfet_01v8 spiceprefix=X}
T {leg 6: 64 unit fingers W=0.5 L=1} 1040 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l153 lab=QB}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l154 lab=VBL}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l155 lab=BN6}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1920 0 0 {name=MBS6 W=32.0 L=0.15 nf=64 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 1040 1900 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1890 0 1 {name=l157 lab=BN6}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1020 1950 0 1 {name=l159 lab=RB}
C {devices/lab_pin.sym} 1020 1920 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2040 0 0 {name=MBL7 W=64.0 L=1 nf=128 model=nfet_01v8 spiceprefix=X}
T {leg 7: 128 unit fingers W=0.5 L=1} 1040 2020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2010 0 1 {name=l161 lab=QB}
C {devices/lab_pin.sym} 980 2040 0 0 {name=l162 lab=VBL}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l163 lab=BN7}
C {devices/lab_pin.sym} 1020 2040 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2160 0 0 {name=MBS7 W=64.0 L=0.15 nf=128 model=nfet_01v8 spiceprefix=X}
T {switch scaled with its leg, equal drop per unit} 1040 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l165 lab=BN7}
C {devices/lab_pin.sym} 980 2160 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 1020 2190 0 1 {name=l167 lab=RB}
C {devices/lab_pin.sym} 1020 2160 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2280 0 0 {name=MBN W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {gates the stack, wide to keep the common source low} 1040 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2250 0 1 {name=l169 lab=RB}
C {devices/lab_pin.sym} 980 2280 0 0 {name=l170 lab=INB}
C {devices/lab_pin.sym} 1020 2310 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1020 2280 0 1 {name=l172 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MC1P W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {senses the X ramp near VDD/2} 1540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l174 lab=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l175 lab=X1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=MC1N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 1540 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l177 lab=X1}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l178 lab=X}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 240 0 0 {name=MC2P W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives MBP and the next sense} 1540 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l182 lab=X1}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l183 lab=X2}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=MC2N W=0.6 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l185 lab=X2}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l186 lab=X1}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MC3P W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {senses the Y ramp, copy of MC1P} 1540 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l190 lab=Y}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l191 lab=Z}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MC3N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 1540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l193 lab=Z}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l194 lab=Y}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l196 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MD1P W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {three-stage delay so stage B idles} 2040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l198 lab=IN}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l199 lab=IB1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MD1N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 2040 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l201 lab=IB1}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l202 lab=IN}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=MD2P W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {exactly while IN is high} 2040 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l206 lab=IB1}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l207 lab=IB2}
C {devices/lab_pin.sym} 2020 240 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MD2N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 2040 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l209 lab=IB2}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l210 lab=IB1}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 2020 360 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=MD3P W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives MBN} 2040 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l214 lab=IB2}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l215 lab=INB}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MD3N W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 2040 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l217 lab=INB}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l218 lab=IB2}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l220 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=ME1P W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output buffer} 2540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l222 lab=Z}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l223 lab=E1}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 120 0 0 {name=ME1N W=0.6 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 2540 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l225 lab=E1}
C {devices/lab_pin.sym} 2480 120 0 0 {name=l226 lab=Z}
C {devices/lab_pin.sym} 2520 150 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 240 0 0 {name=ME2P W=2.4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output buffer} 2540 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 210 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 2480 240 0 0 {name=l230 lab=E1}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l231 lab=E2}
C {devices/lab_pin.sym} 2520 240 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 360 0 0 {name=ME2N W=1.2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 2540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l233 lab=E2}
C {devices/lab_pin.sym} 2480 360 0 0 {name=l234 lab=E1}
C {devices/lab_pin.sym} 2520 390 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 2520 360 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 480 0 0 {name=ME3P W=6 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {edges under 40 ps into about 15 fF} 2540 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 450 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 2480 480 0 0 {name=l238 lab=E2}
C {devices/lab_pin.sym} 2520 510 0 1 {name=l239 lab=OUT}
C {devices/lab_pin.sym} 2520 480 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=ME3N W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down} 2540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l241 lab=OUT}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l242 lab=E2}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l244 lab=VSS}
