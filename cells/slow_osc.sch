v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slow_osc.sch  20 MHz weak starved ring with square-up buffer} -400 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -300 -500 0 0 {name=p6 lab=OUT}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=2 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS starver, half a 10 uA unit} 40 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {switches as in fast_osc, so both rings scale alike} 40 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=p1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=n5}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {switch as in fast_osc} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=n5}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=e1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {series enable, wide enough to add no delay} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=e1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=s1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M5 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {holds n1 high while disabled} 340 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l19 lab=n1}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M6 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {NMOS starver, half a 10 uA unit} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l21 lab=s1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
T {same cap type as fast_osc, sized for 20 MHz} 340 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l26 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M7 W=2 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {starver, half a unit as in stage 1} 740 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l28 lab=VBP}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l29 lab=p2}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M8 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {switch as in stage 1} 740 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l31 lab=p2}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l33 lab=n2}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M9 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {switch as in stage 1} 740 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l35 lab=n2}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l36 lab=n1}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l37 lab=s2}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M10 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {starver, half a unit as in stage 1} 740 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 1 {name=l39 lab=s2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l40 lab=VBN}
C {devices/lab_pin.sym} 720 130 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
T {load as in stage 1} 1040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l43 lab=n2}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l44 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M11 W=2 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {starver, half a unit as in stage 1} 1440 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l47 lab=p3}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M12 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {switch as in stage 1} 1440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l49 lab=p3}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l50 lab=n2}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l51 lab=n3}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M13 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {switch as in stage 1} 1440 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l53 lab=n3}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l55 lab=s3}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M14 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {starver, half a unit as in stage 1} 1440 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l57 lab=s3}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C3 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
T {load as in stage 1} 1740 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l61 lab=n3}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l62 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=M15 W=2 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {starver, half a unit as in stage 1} 2140 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l64 lab=VBP}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l65 lab=p4}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -200 0 0 {name=M16 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {switch as in stage 1} 2140 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l67 lab=p4}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l68 lab=n3}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l69 lab=n4}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M17 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {switch as in stage 1} 2140 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l71 lab=n4}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l72 lab=n3}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l73 lab=s4}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M18 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {starver, half a unit as in stage 1} 2140 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l75 lab=s4}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l76 lab=VBN}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C4 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
T {load as in stage 1} 2440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l79 lab=n4}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l80 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -300 0 0 {name=M19 W=2 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {starver, half a unit as in stage 1} 2840 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l82 lab=VBP}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l83 lab=p5}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -200 0 0 {name=M20 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {switch as in stage 1} 2840 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l85 lab=p5}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l86 lab=n4}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l87 lab=n5}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=M21 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {switch as in stage 1} 2840 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l89 lab=n5}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l90 lab=n4}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l91 lab=s5}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M22 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {starver, half a unit as in stage 1} 2840 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l93 lab=s5}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 0 0 0 {name=C5 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
T {load as in stage 1} 3140 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3100 -30 0 1 {name=l97 lab=n5}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l98 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=M23 W=1.0 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {long channel limits crowbar current on the slow ramp} 3640 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l100 lab=n1}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l101 lab=b1}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=M24 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {NMOS, long channel as its PMOS} 3640 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l103 lab=b1}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l104 lab=n1}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=M25 W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {sharpens the slow first edge} 4040 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l108 lab=b1}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l109 lab=b2}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -100 0 0 {name=M26 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NMOS, sharpening stage} 4040 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4020 -130 0 1 {name=l111 lab=b2}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l112 lab=b1}
C {devices/lab_pin.sym} 4020 -70 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 4020 -100 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=M27 W=2.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {taper} 4440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l116 lab=b2}
C {devices/lab_pin.sym} 4420 -170 0 1 {name=l117 lab=b3}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=M28 W=1.0 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NMOS of the taper} 4440 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4420 -130 0 1 {name=l119 lab=b3}
C {devices/lab_pin.sym} 4380 -100 0 0 {name=l120 lab=b2}
C {devices/lab_pin.sym} 4420 -70 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 4420 -100 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=M29 W=5.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {taper} 4840 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4820 -230 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l124 lab=b3}
C {devices/lab_pin.sym} 4820 -170 0 1 {name=l125 lab=b4}
C {devices/lab_pin.sym} 4820 -200 0 1 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=M30 W=2.0 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NMOS of the taper} 4840 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l127 lab=b4}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l128 lab=b3}
C {devices/lab_pin.sym} 4820 -70 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 4820 -100 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -200 0 0 {name=M31 W=14.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives sampler, window gate and bridge, edges under 100 ps} 5240 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5220 -230 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 5180 -200 0 0 {name=l132 lab=b4}
C {devices/lab_pin.sym} 5220 -170 0 1 {name=l133 lab=OUT}
C {devices/lab_pin.sym} 5220 -200 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -100 0 0 {name=M32 W=5.0 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NMOS, balanced rise and fall} 5240 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5220 -130 0 1 {name=l135 lab=OUT}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=l136 lab=b4}
C {devices/lab_pin.sym} 5220 -70 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 5220 -100 0 1 {name=l138 lab=VSS}
