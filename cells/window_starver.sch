v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_starver.sch  window current steered between the chains} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=DONE}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=PHASE_H}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=PHASE_L}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=NODE_H}
C {devices/opin.sym} -300 -20 0 0 {name=p8 lab=NODE_L}
C {devices/opin.sym} -300 20 0 0 {name=p9 lab=FINISH_N}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MW W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {window current, one 10 uA unit as in the bias diode; both chains share it, so its error is common} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=arm}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPH W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {steers the current into chain H in the high phase} 440 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=arm}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=PHASE_H}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=mid_h}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MPL W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {as MPH, low phase} 840 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l9 lab=arm}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 lab=PHASE_L}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l11 lab=mid_l}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l12 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MEH W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {cuts chain H off at the end of the window} 1240 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l13 lab=mid_h}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l14 lab=end_n}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l15 lab=NODE_H}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MEL W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MEH} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=mid_l}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=end_n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=NODE_L}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MDP1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {dump_n = NAND(PHASE_H, PHASE_L); the current between phases goes to VSS, so each chain gets only its own phase} 440 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=PHASE_H}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=dump_n}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MDP2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {minimum size} 840 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 70 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 100 0 0 {name=l26 lab=PHASE_L}
C {devices/lab_pin.sym} 820 130 0 1 {name=l27 lab=dump_n}
C {devices/lab_pin.sym} 820 100 0 1 {name=l28 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MDN1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {dump pull-down; DUMP_N must fall within the L-to-H gap against its drawn wire} 1240 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l29 lab=dump_n}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l30 lab=PHASE_H}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l31 lab=dn}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l32 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MDN2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {same as MDN1 in the series stack} 40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=dn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=PHASE_L}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MD W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch} 440 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=arm}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=dump_n}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l40 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MEP1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {end_n = NAND(VDD, DONE) as a copy of the splitter's phase gate, so DONE ends the window as late as OPEN starts it} 840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=DONE}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=end_n}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MEP2 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {copy of the gate's second pull-up, held off} 1240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l47 lab=end_n}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MEN1 W=0.5 L=0.72 nf=1 model=nfet_01v8 spiceprefix=X}
T {upper stack position, held on; long as MEN2} 40 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=end_n}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=en}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MEN2 W=0.5 L=0.72 nf=1 model=nfet_01v8 spiceprefix=X}
T {long channel, so the cut switches open as late after DONE as MPL closes after OPEN} 440 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 470 0 1 {name=l53 lab=en}
C {devices/lab_pin.sym} 380 500 0 0 {name=l54 lab=DONE}
C {devices/lab_pin.sym} 420 530 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l56 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MFP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {finish enable for both first units} 840 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 470 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 lab=DONE}
C {devices/lab_pin.sym} 820 530 0 1 {name=l59 lab=FINISH_N}
C {devices/lab_pin.sym} 820 500 0 1 {name=l60 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MFN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {finish enable} 1240 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l61 lab=FINISH_N}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=DONE}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l64 lab=VSS}

