v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_gate.sch  reset and whole-period window from the fast clock} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=FAST}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=SLOW}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=OPEN}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=DONE}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=RST}
C {devices/opin.sym} -300 -20 0 0 {name=p8 lab=RST_N}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {clock buffer, light load on FAST; also clocks the two falling-edge flip-flops} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=FAST}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ck_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clock buffer} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=ck_n}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=FAST}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 W=1.26 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives the six rising-edge flip-flops} 340 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=ck_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=ck}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MN2 W=0.63 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives the six rising-edge flip-flops} 340 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=ck_n}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPS1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {synchroniser first stage, minimum TSPC sizes to save clock power} 40 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=s_p}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MPS2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {data pull-up, minimum size} 40 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 520 0 1 {name=l21 lab=s_p}
C {devices/lab_pin.sym} -20 550 0 0 {name=l22 lab=SLOW}
C {devices/lab_pin.sym} 20 580 0 1 {name=l23 lab=s_x}
C {devices/lab_pin.sym} 20 550 0 1 {name=l24 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {data pull-down, minimum size} 40 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 lab=s_x}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 lab=SLOW}
C {devices/lab_pin.sym} 20 730 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPS3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size} 340 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 320 430 0 1 {name=l31 lab=s_y}
C {devices/lab_pin.sym} 320 400 0 1 {name=l32 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {evaluate, minimum size} 340 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 520 0 1 {name=l33 lab=s_y}
C {devices/lab_pin.sym} 280 550 0 0 {name=l34 lab=s_x}
C {devices/lab_pin.sym} 320 580 0 1 {name=l35 lab=s_m}
C {devices/lab_pin.sym} 320 550 0 1 {name=l36 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked foot, minimum size} 340 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 670 0 1 {name=l37 lab=s_m}
C {devices/lab_pin.sym} 280 700 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 320 730 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 700 0 1 {name=l40 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPS4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, minimum size} 640 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=s_y}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 lab=v1}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked output stack, minimum size} 640 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 520 0 1 {name=l45 lab=v1}
C {devices/lab_pin.sym} 580 550 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 620 580 0 1 {name=l47 lab=s_k}
C {devices/lab_pin.sym} 620 550 0 1 {name=l48 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MNS5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down, minimum size} 640 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 670 0 1 {name=l49 lab=s_k}
C {devices/lab_pin.sym} 580 700 0 0 {name=l50 lab=s_y}
C {devices/lab_pin.sym} 620 730 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 620 700 0 1 {name=l52 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPT1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {synchroniser second stage} 40 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} 20 930 0 1 {name=l55 lab=t_p}
C {devices/lab_pin.sym} 20 900 0 1 {name=l56 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MPT2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {data pull-up, minimum size} 40 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l57 lab=t_p}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l58 lab=v1}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l59 lab=t_x}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l60 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {data pull-down, minimum size} 40 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=t_x}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=v1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPT3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size} 340 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 870 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l66 lab=ck}
C {devices/lab_pin.sym} 320 930 0 1 {name=l67 lab=t_y}
C {devices/lab_pin.sym} 320 900 0 1 {name=l68 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {evaluate, minimum size} 340 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l69 lab=t_y}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l70 lab=t_x}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l71 lab=t_m}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l72 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked foot, minimum size} 340 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l73 lab=t_m}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l74 lab=ck}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l76 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPT4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, minimum size} 640 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 580 900 0 0 {name=l78 lab=t_y}
C {devices/lab_pin.sym} 620 930 0 1 {name=l79 lab=v2}
C {devices/lab_pin.sym} 620 900 0 1 {name=l80 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MNT4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked output stack, minimum size} 640 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l81 lab=v2}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l82 lab=ck}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l83 lab=t_k}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l84 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNT5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down, minimum size} 640 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l85 lab=t_k}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l86 lab=t_y}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l88 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {Johnson counter bit 1, holds ~j1} 1040 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 0 {name=l90 lab=ck}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l91 lab=a_p}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l92 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1000 550 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {data pull-up, minimum size} 1040 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l93 lab=a_p}
C {devices/lab_pin.sym} 980 550 0 0 {name=l94 lab=d1}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l95 lab=a_x}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l96 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {data pull-down, minimum size} 1040 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l97 lab=a_x}
C {devices/lab_pin.sym} 980 700 0 0 {name=l98 lab=d1}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l100 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPA3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size} 1340 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l102 lab=ck}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l103 lab=a_y}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l104 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {evaluate, minimum size} 1340 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l105 lab=a_y}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l106 lab=a_x}
C {devices/lab_pin.sym} 1320 580 0 1 {name=l107 lab=a_m}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l108 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MNA3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked foot, minimum size} 1340 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l109 lab=a_m}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l110 lab=ck}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l112 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPA4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, minimum size} 1640 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l114 lab=a_y}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l115 lab=u1}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l116 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=MNA4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked output stack, minimum size} 1640 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l117 lab=u1}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l118 lab=ck}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l119 lab=a_k}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l120 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MNA5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down, minimum size} 1640 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l121 lab=a_k}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l122 lab=a_y}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l124 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MPB1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {bit 2, holds j2} 1040 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 980 900 0 0 {name=l126 lab=ck}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l127 lab=b_p}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l128 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1000 1050 0 0 {name=MPB2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {data pull-up, minimum size} 1040 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1020 0 1 {name=l129 lab=b_p}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l130 lab=u1}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l131 lab=b_x}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l132 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {data pull-down, minimum size} 1040 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l133 lab=b_x}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l134 lab=u1}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l136 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MPB3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size} 1340 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l138 lab=ck}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l139 lab=b_y}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l140 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1300 1050 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {evaluate, minimum size} 1340 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1020 0 1 {name=l141 lab=b_y}
C {devices/lab_pin.sym} 1280 1050 0 0 {name=l142 lab=b_x}
C {devices/lab_pin.sym} 1320 1080 0 1 {name=l143 lab=b_m}
C {devices/lab_pin.sym} 1320 1050 0 1 {name=l144 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNB3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked foot, minimum size} 1340 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l145 lab=b_m}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l146 lab=ck}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l148 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPB4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, minimum size} 1640 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l150 lab=b_y}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l151 lab=u2}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l152 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1050 0 0 {name=MNB4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked output stack, minimum size} 1640 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1020 0 1 {name=l153 lab=u2}
C {devices/lab_pin.sym} 1580 1050 0 0 {name=l154 lab=ck}
C {devices/lab_pin.sym} 1620 1080 0 1 {name=l155 lab=b_k}
C {devices/lab_pin.sym} 1620 1050 0 1 {name=l156 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNB5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down, minimum size} 1640 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l157 lab=b_k}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l158 lab=b_y}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l160 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MPC1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {bit 3, holds ~j3} 1040 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l162 lab=ck}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l163 lab=c_p}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l164 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1000 1550 0 0 {name=MPC2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {data pull-up, minimum size} 1040 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1520 0 1 {name=l165 lab=c_p}
C {devices/lab_pin.sym} 980 1550 0 0 {name=l166 lab=u2}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l167 lab=c_x}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l168 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {data pull-down, minimum size} 1040 1680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l169 lab=c_x}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l170 lab=u2}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l172 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MPC3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size} 1340 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l174 lab=ck}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l175 lab=c_y}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l176 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1300 1550 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {evaluate, minimum size} 1340 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1520 0 1 {name=l177 lab=c_y}
C {devices/lab_pin.sym} 1280 1550 0 0 {name=l178 lab=c_x}
C {devices/lab_pin.sym} 1320 1580 0 1 {name=l179 lab=c_m}
C {devices/lab_pin.sym} 1320 1550 0 1 {name=l180 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1300 1700 0 0 {name=MNC3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked foot, minimum size} 1340 1680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1670 0 1 {name=l181 lab=c_m}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l182 lab=ck}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1320 1700 0 1 {name=l184 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MPC4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, minimum size} 1640 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l186 lab=c_y}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l187 lab=u3}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l188 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1550 0 0 {name=MNC4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked output stack, minimum size} 1640 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1520 0 1 {name=l189 lab=u3}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l190 lab=ck}
C {devices/lab_pin.sym} 1620 1580 0 1 {name=l191 lab=c_k}
C {devices/lab_pin.sym} 1620 1550 0 1 {name=l192 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=MNC5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down, minimum size} 1640 1680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l193 lab=c_k}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l194 lab=c_y}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1620 1700 0 1 {name=l196 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 1900 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {bit 4, holds j4} 1040 1880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l198 lab=ck}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=l199 lab=d_p}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=l200 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1000 2050 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {data pull-up, minimum size} 1040 2030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2020 0 1 {name=l201 lab=d_p}
C {devices/lab_pin.sym} 980 2050 0 0 {name=l202 lab=u3}
C {devices/lab_pin.sym} 1020 2080 0 1 {name=l203 lab=d_x}
C {devices/lab_pin.sym} 1020 2050 0 1 {name=l204 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=MND1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {data pull-down, minimum size} 1040 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l205 lab=d_x}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l206 lab=u3}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l208 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1300 1900 0 0 {name=MPD3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size} 1340 1880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1870 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1280 1900 0 0 {name=l210 lab=ck}
C {devices/lab_pin.sym} 1320 1930 0 1 {name=l211 lab=d_y}
C {devices/lab_pin.sym} 1320 1900 0 1 {name=l212 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1300 2050 0 0 {name=MND2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {evaluate, minimum size} 1340 2030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 2020 0 1 {name=l213 lab=d_y}
C {devices/lab_pin.sym} 1280 2050 0 0 {name=l214 lab=d_x}
C {devices/lab_pin.sym} 1320 2080 0 1 {name=l215 lab=d_m}
C {devices/lab_pin.sym} 1320 2050 0 1 {name=l216 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1300 2200 0 0 {name=MND3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked foot, minimum size} 1340 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 2170 0 1 {name=l217 lab=d_m}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l218 lab=ck}
C {devices/lab_pin.sym} 1320 2230 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l220 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MPD4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, minimum size} 1640 1880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1870 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l222 lab=d_y}
C {devices/lab_pin.sym} 1620 1930 0 1 {name=l223 lab=u4}
C {devices/lab_pin.sym} 1620 1900 0 1 {name=l224 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1600 2050 0 0 {name=MND4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked output stack, minimum size} 1640 2030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 2020 0 1 {name=l225 lab=u4}
C {devices/lab_pin.sym} 1580 2050 0 0 {name=l226 lab=ck}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l227 lab=d_k}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l228 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=MND5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down, minimum size} 1640 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 2170 0 1 {name=l229 lab=d_k}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l230 lab=d_y}
C {devices/lab_pin.sym} 1620 2230 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 1620 2200 0 1 {name=l232 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN10 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {bit 1 next state; starts once per slow edge and stops after eight states} 2040 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l233 lab=d1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l234 lab=u4}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l236 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=MN11 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size, logic only} 2040 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l237 lab=d1}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l238 lab=u1}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l239 lab=g1}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l240 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MN12 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2040 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l241 lab=g1}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l242 lab=v1}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l244 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=MN13 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2040 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l245 lab=g1}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l246 lab=v2}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l248 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=MP10 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {pull-up of the same gate} 2340 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l250 lab=u4}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l251 lab=g2}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l252 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2300 550 0 0 {name=MP11 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {minimum size} 2340 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l253 lab=g2}
C {devices/lab_pin.sym} 2280 550 0 0 {name=l254 lab=u1}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l255 lab=d1}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l256 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=MP12 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {minimum size} 2340 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l257 lab=g2}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l258 lab=v1}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l259 lab=g3}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l260 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2300 850 0 0 {name=MP13 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {minimum size} 2340 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 820 0 1 {name=l261 lab=g3}
C {devices/lab_pin.sym} 2280 850 0 0 {name=l262 lab=v2}
C {devices/lab_pin.sym} 2320 880 0 1 {name=l263 lab=d1}
C {devices/lab_pin.sym} 2320 850 0 1 {name=l264 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=MP20 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {open_n = ~(j2 | j3), five states; Johnson states change one bit at a time, so no glitch} 2040 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l266 lab=u2}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l267 lab=g4}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l268 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2000 1250 0 0 {name=MP21 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {minimum size} 2040 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l269 lab=g4}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l270 lab=j3}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l271 lab=open_n}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l272 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MN20 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2040 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l273 lab=open_n}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l274 lab=u2}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l276 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 1550 0 0 {name=MN21 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2040 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1520 0 1 {name=l277 lab=open_n}
C {devices/lab_pin.sym} 1980 1550 0 0 {name=l278 lab=j3}
C {devices/lab_pin.sym} 2020 1580 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 2020 1550 0 1 {name=l280 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2300 1400 0 0 {name=MP22 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {j3 from bit 3} 2340 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 1370 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l282 lab=u3}
C {devices/lab_pin.sym} 2320 1430 0 1 {name=l283 lab=j3}
C {devices/lab_pin.sym} 2320 1400 0 1 {name=l284 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2300 1550 0 0 {name=MN22 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2340 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 1520 0 1 {name=l285 lab=j3}
C {devices/lab_pin.sym} 2280 1550 0 0 {name=l286 lab=u3}
C {devices/lab_pin.sym} 2320 1580 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 2320 1550 0 1 {name=l288 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2000 1700 0 0 {name=MP23 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {done_n = ~(~j1 & ~(j2 | j3)), low in states 0001 and 0000} 2040 1680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1670 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l290 lab=u1}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l291 lab=done_n}
C {devices/lab_pin.sym} 2020 1700 0 1 {name=l292 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2000 1850 0 0 {name=MP24 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {minimum size} 2040 1830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1820 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 1980 1850 0 0 {name=l294 lab=open_n}
C {devices/lab_pin.sym} 2020 1880 0 1 {name=l295 lab=done_n}
C {devices/lab_pin.sym} 2020 1850 0 1 {name=l296 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=MN23 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2040 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l297 lab=done_n}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l298 lab=u1}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l299 lab=g5}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l300 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 2150 0 0 {name=MN24 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2040 2130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2120 0 1 {name=l301 lab=g5}
C {devices/lab_pin.sym} 1980 2150 0 0 {name=l302 lab=open_n}
C {devices/lab_pin.sym} 2020 2180 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 2020 2150 0 1 {name=l304 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=MPF1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {OPEN and DONE switch half a period after a rising edge, away from the data edges of the splitter} 2640 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l306 lab=ck_n}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=l307 lab=f_p}
C {devices/lab_pin.sym} 2620 1100 0 1 {name=l308 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2600 1250 0 0 {name=MPF2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {data pull-up, minimum size} 2640 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1220 0 1 {name=l309 lab=f_p}
C {devices/lab_pin.sym} 2580 1250 0 0 {name=l310 lab=open_n}
C {devices/lab_pin.sym} 2620 1280 0 1 {name=l311 lab=f_x}
C {devices/lab_pin.sym} 2620 1250 0 1 {name=l312 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2600 1400 0 0 {name=MNF1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {data pull-down, minimum size} 2640 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1370 0 1 {name=l313 lab=f_x}
C {devices/lab_pin.sym} 2580 1400 0 0 {name=l314 lab=open_n}
C {devices/lab_pin.sym} 2620 1430 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 2620 1400 0 1 {name=l316 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2900 1100 0 0 {name=MPF3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size} 2940 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1070 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 2880 1100 0 0 {name=l318 lab=ck_n}
C {devices/lab_pin.sym} 2920 1130 0 1 {name=l319 lab=f_y}
C {devices/lab_pin.sym} 2920 1100 0 1 {name=l320 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2900 1250 0 0 {name=MNF2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {evaluate, minimum size} 2940 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1220 0 1 {name=l321 lab=f_y}
C {devices/lab_pin.sym} 2880 1250 0 0 {name=l322 lab=f_x}
C {devices/lab_pin.sym} 2920 1280 0 1 {name=l323 lab=f_m}
C {devices/lab_pin.sym} 2920 1250 0 1 {name=l324 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2900 1400 0 0 {name=MNF3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked foot, minimum size} 2940 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1370 0 1 {name=l325 lab=f_m}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l326 lab=ck_n}
C {devices/lab_pin.sym} 2920 1430 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 2920 1400 0 1 {name=l328 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 3200 1100 0 0 {name=MPF4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, minimum size} 3240 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 1070 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 3180 1100 0 0 {name=l330 lab=f_y}
C {devices/lab_pin.sym} 3220 1130 0 1 {name=l331 lab=open_q}
C {devices/lab_pin.sym} 3220 1100 0 1 {name=l332 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3200 1250 0 0 {name=MNF4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked output stack, minimum size} 3240 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 1220 0 1 {name=l333 lab=open_q}
C {devices/lab_pin.sym} 3180 1250 0 0 {name=l334 lab=ck_n}
C {devices/lab_pin.sym} 3220 1280 0 1 {name=l335 lab=f_k}
C {devices/lab_pin.sym} 3220 1250 0 1 {name=l336 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=MNF5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down, minimum size} 3240 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 1370 0 1 {name=l337 lab=f_k}
C {devices/lab_pin.sym} 3180 1400 0 0 {name=l338 lab=f_y}
C {devices/lab_pin.sym} 3220 1430 0 1 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 3220 1400 0 1 {name=l340 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2600 1600 0 0 {name=MPG1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {same flip-flop as F, so DONE rises exactly five periods after OPEN} 2640 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1570 0 1 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l342 lab=ck_n}
C {devices/lab_pin.sym} 2620 1630 0 1 {name=l343 lab=g_p}
C {devices/lab_pin.sym} 2620 1600 0 1 {name=l344 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2600 1750 0 0 {name=MPG2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {data pull-up, minimum size} 2640 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1720 0 1 {name=l345 lab=g_p}
C {devices/lab_pin.sym} 2580 1750 0 0 {name=l346 lab=done_n}
C {devices/lab_pin.sym} 2620 1780 0 1 {name=l347 lab=g_x}
C {devices/lab_pin.sym} 2620 1750 0 1 {name=l348 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2600 1900 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {data pull-down, minimum size} 2640 1880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1870 0 1 {name=l349 lab=g_x}
C {devices/lab_pin.sym} 2580 1900 0 0 {name=l350 lab=done_n}
C {devices/lab_pin.sym} 2620 1930 0 1 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 2620 1900 0 1 {name=l352 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2900 1600 0 0 {name=MPG3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size} 2940 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1570 0 1 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 2880 1600 0 0 {name=l354 lab=ck_n}
C {devices/lab_pin.sym} 2920 1630 0 1 {name=l355 lab=g_y}
C {devices/lab_pin.sym} 2920 1600 0 1 {name=l356 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2900 1750 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {evaluate, minimum size} 2940 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1720 0 1 {name=l357 lab=g_y}
C {devices/lab_pin.sym} 2880 1750 0 0 {name=l358 lab=g_x}
C {devices/lab_pin.sym} 2920 1780 0 1 {name=l359 lab=g_m}
C {devices/lab_pin.sym} 2920 1750 0 1 {name=l360 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2900 1900 0 0 {name=MNG3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked foot, minimum size} 2940 1880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1870 0 1 {name=l361 lab=g_m}
C {devices/lab_pin.sym} 2880 1900 0 0 {name=l362 lab=ck_n}
C {devices/lab_pin.sym} 2920 1930 0 1 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 2920 1900 0 1 {name=l364 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 3200 1600 0 0 {name=MPG4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output pull-up, minimum size} 3240 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 1570 0 1 {name=l365 lab=VDD}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l366 lab=g_y}
C {devices/lab_pin.sym} 3220 1630 0 1 {name=l367 lab=done_q}
C {devices/lab_pin.sym} 3220 1600 0 1 {name=l368 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3200 1750 0 0 {name=MNG4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clocked output stack, minimum size} 3240 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 1720 0 1 {name=l369 lab=done_q}
C {devices/lab_pin.sym} 3180 1750 0 0 {name=l370 lab=ck_n}
C {devices/lab_pin.sym} 3220 1780 0 1 {name=l371 lab=g_k}
C {devices/lab_pin.sym} 3220 1750 0 1 {name=l372 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3200 1900 0 0 {name=MNG5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output pull-down, minimum size} 3240 1880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 1870 0 1 {name=l373 lab=g_k}
C {devices/lab_pin.sym} 3180 1900 0 0 {name=l374 lab=g_y}
C {devices/lab_pin.sym} 3220 1930 0 1 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 3220 1900 0 1 {name=l376 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MP51 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {long-channel delay stage; OPEN must reach the splitter well clear of its data edges} 2040 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l378 lab=open_q}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l379 lab=o_d1}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l380 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2000 2250 0 0 {name=MN51 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {long channel for delay} 2040 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2220 0 1 {name=l381 lab=o_d1}
C {devices/lab_pin.sym} 1980 2250 0 0 {name=l382 lab=open_q}
C {devices/lab_pin.sym} 2020 2280 0 1 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 2020 2250 0 1 {name=l384 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2300 2100 0 0 {name=MP52 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {second delay stage} 2340 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 2070 0 1 {name=l385 lab=VDD}
C {devices/lab_pin.sym} 2280 2100 0 0 {name=l386 lab=o_d1}
C {devices/lab_pin.sym} 2320 2130 0 1 {name=l387 lab=o_d2}
C {devices/lab_pin.sym} 2320 2100 0 1 {name=l388 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2300 2250 0 0 {name=MN52 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {long channel for delay} 2340 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 2220 0 1 {name=l389 lab=o_d2}
C {devices/lab_pin.sym} 2280 2250 0 0 {name=l390 lab=o_d1}
C {devices/lab_pin.sym} 2320 2280 0 1 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 2320 2250 0 1 {name=l392 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2600 2100 0 0 {name=MP53 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up delays the falling edge of OPEN past the rising edge of DONE} 2640 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2070 0 1 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 2580 2100 0 0 {name=l394 lab=o_d2}
C {devices/lab_pin.sym} 2620 2130 0 1 {name=l395 lab=open_b}
C {devices/lab_pin.sym} 2620 2100 0 1 {name=l396 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2600 2250 0 0 {name=MN53 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {same pull-down in both drivers} 2640 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2220 0 1 {name=l397 lab=open_b}
C {devices/lab_pin.sym} 2580 2250 0 0 {name=l398 lab=o_d2}
C {devices/lab_pin.sym} 2620 2280 0 1 {name=l399 lab=VSS}
C {devices/lab_pin.sym} 2620 2250 0 1 {name=l400 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2900 2100 0 0 {name=MP54 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {same pull-up in both drivers} 2940 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 2070 0 1 {name=l401 lab=VDD}
C {devices/lab_pin.sym} 2880 2100 0 0 {name=l402 lab=open_b}
C {devices/lab_pin.sym} 2920 2130 0 1 {name=l403 lab=OPEN}
C {devices/lab_pin.sym} 2920 2100 0 1 {name=l404 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2900 2250 0 0 {name=MN54 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {OPEN falls late by design} 2940 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 2220 0 1 {name=l405 lab=OPEN}
C {devices/lab_pin.sym} 2880 2250 0 0 {name=l406 lab=open_b}
C {devices/lab_pin.sym} 2920 2280 0 1 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 2920 2250 0 1 {name=l408 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2900 2400 0 0 {name=MN55 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {matches the input load of the DONE driver} 2940 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 2370 0 1 {name=l409 lab=VSS}
C {devices/lab_pin.sym} 2880 2400 0 0 {name=l410 lab=open_b}
C {devices/lab_pin.sym} 2920 2430 0 1 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 2920 2400 0 1 {name=l412 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 3200 2100 0 0 {name=MP61 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {long-channel delay stage; DONE must reach the splitter well clear of its data edges} 3240 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 2070 0 1 {name=l413 lab=VDD}
C {devices/lab_pin.sym} 3180 2100 0 0 {name=l414 lab=done_q}
C {devices/lab_pin.sym} 3220 2130 0 1 {name=l415 lab=d_d1}
C {devices/lab_pin.sym} 3220 2100 0 1 {name=l416 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3200 2250 0 0 {name=MN61 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {long channel for delay} 3240 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 2220 0 1 {name=l417 lab=d_d1}
C {devices/lab_pin.sym} 3180 2250 0 0 {name=l418 lab=done_q}
C {devices/lab_pin.sym} 3220 2280 0 1 {name=l419 lab=VSS}
C {devices/lab_pin.sym} 3220 2250 0 1 {name=l420 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 3500 2100 0 0 {name=MP62 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {second delay stage} 3540 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3520 2070 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 3480 2100 0 0 {name=l422 lab=d_d1}
C {devices/lab_pin.sym} 3520 2130 0 1 {name=l423 lab=d_d2}
C {devices/lab_pin.sym} 3520 2100 0 1 {name=l424 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3500 2250 0 0 {name=MN62 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {long channel for delay} 3540 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3520 2220 0 1 {name=l425 lab=d_d2}
C {devices/lab_pin.sym} 3480 2250 0 0 {name=l426 lab=d_d1}
C {devices/lab_pin.sym} 3520 2280 0 1 {name=l427 lab=VSS}
C {devices/lab_pin.sym} 3520 2250 0 1 {name=l428 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 3800 2100 0 0 {name=MP63 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {DONE falls at reset and needs no delay} 3840 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3820 2070 0 1 {name=l429 lab=VDD}
C {devices/lab_pin.sym} 3780 2100 0 0 {name=l430 lab=d_d2}
C {devices/lab_pin.sym} 3820 2130 0 1 {name=l431 lab=done_b}
C {devices/lab_pin.sym} 3820 2100 0 1 {name=l432 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3800 2250 0 0 {name=MN63 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {same pull-down in both drivers} 3840 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3820 2220 0 1 {name=l433 lab=done_b}
C {devices/lab_pin.sym} 3780 2250 0 0 {name=l434 lab=d_d2}
C {devices/lab_pin.sym} 3820 2280 0 1 {name=l435 lab=VSS}
C {devices/lab_pin.sym} 3820 2250 0 1 {name=l436 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 4100 2100 0 0 {name=MP64 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {same pull-up in both drivers} 4140 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4120 2070 0 1 {name=l437 lab=VDD}
C {devices/lab_pin.sym} 4080 2100 0 0 {name=l438 lab=done_b}
C {devices/lab_pin.sym} 4120 2130 0 1 {name=l439 lab=DONE}
C {devices/lab_pin.sym} 4120 2100 0 1 {name=l440 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 4100 2250 0 0 {name=MN64 W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {DONE driver pull-down} 4140 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4120 2220 0 1 {name=l441 lab=DONE}
C {devices/lab_pin.sym} 4080 2250 0 0 {name=l442 lab=done_b}
C {devices/lab_pin.sym} 4120 2280 0 1 {name=l443 lab=VSS}
C {devices/lab_pin.sym} 4120 2250 0 1 {name=l444 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2000 2700 0 0 {name=MP30 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {rst0 = j1 & ~j2; it ends after DONE has fallen and before OPEN rises} 2040 2680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l445 lab=VDD}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l446 lab=u1}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l447 lab=g6}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l448 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2000 2850 0 0 {name=MP31 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {minimum size} 2040 2830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2820 0 1 {name=l449 lab=g6}
C {devices/lab_pin.sym} 1980 2850 0 0 {name=l450 lab=u2}
C {devices/lab_pin.sym} 2020 2880 0 1 {name=l451 lab=rst0}
C {devices/lab_pin.sym} 2020 2850 0 1 {name=l452 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2000 3000 0 0 {name=MN30 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2040 2980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2970 0 1 {name=l453 lab=rst0}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l454 lab=u1}
C {devices/lab_pin.sym} 2020 3030 0 1 {name=l455 lab=VSS}
C {devices/lab_pin.sym} 2020 3000 0 1 {name=l456 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 3150 0 0 {name=MN31 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2040 3130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 3120 0 1 {name=l457 lab=rst0}
C {devices/lab_pin.sym} 1980 3150 0 0 {name=l458 lab=u2}
C {devices/lab_pin.sym} 2020 3180 0 1 {name=l459 lab=VSS}
C {devices/lab_pin.sym} 2020 3150 0 1 {name=l460 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2300 2700 0 0 {name=MP32 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {RST_N driver, eight precharge gates} 2340 2680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 2670 0 1 {name=l461 lab=VDD}
C {devices/lab_pin.sym} 2280 2700 0 0 {name=l462 lab=rst0}
C {devices/lab_pin.sym} 2320 2730 0 1 {name=l463 lab=RST_N}
C {devices/lab_pin.sym} 2320 2700 0 1 {name=l464 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2300 2850 0 0 {name=MN32 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {RST_N driver} 2340 2830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 2820 0 1 {name=l465 lab=RST_N}
C {devices/lab_pin.sym} 2280 2850 0 0 {name=l466 lab=rst0}
C {devices/lab_pin.sym} 2320 2880 0 1 {name=l467 lab=VSS}
C {devices/lab_pin.sym} 2320 2850 0 1 {name=l468 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2600 2700 0 0 {name=MP33 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {RST driver, eight node clears, two XIN gates and the arbiter} 2640 2680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2670 0 1 {name=l469 lab=VDD}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=l470 lab=RST_N}
C {devices/lab_pin.sym} 2620 2730 0 1 {name=l471 lab=RST}
C {devices/lab_pin.sym} 2620 2700 0 1 {name=l472 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2600 2850 0 0 {name=MN33 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {RST driver} 2640 2830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2820 0 1 {name=l473 lab=RST}
C {devices/lab_pin.sym} 2580 2850 0 0 {name=l474 lab=RST_N}
C {devices/lab_pin.sym} 2620 2880 0 1 {name=l475 lab=VSS}
C {devices/lab_pin.sym} 2620 2850 0 1 {name=l476 lab=VSS}
