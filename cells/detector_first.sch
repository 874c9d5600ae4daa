v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector_first.sch  first detector unit, window charge and ungated finish} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=NODE}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=FINISH_N}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=RST}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=RST_N}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=OUT}

C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MF W=10 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
T {finish source, W/L 5: with the drawn wiring the unit fires about 8.7 ns after DONE at sf; its area keeps its matching} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=finish}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=FINISH_N}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=NODE}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=CU[79:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {node capacitor of the fast ring's own 1 um MIM units, so the node tracks the ring's period over the capacitor corners} 440 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l5 lab=NODE}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l7 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MR W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clears the node within the half-period reset} 840 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l9 lab=NODE}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MS W=10 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {sense device, sized for matching; it trips in moderate inversion} 1240 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l13 lab=sense}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l14 lab=NODE}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge of the sense drain} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=RST_N}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=sense}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MK W=0.42 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper against leakage at 125 C} 440 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=fb}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=sense}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MIP W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {strong pull-up, so the inverter trips early in the fall of the sense drain} 840 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 70 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 100 0 0 {name=l26 lab=sense}
C {devices/lab_pin.sym} 820 130 0 1 {name=l27 lab=fb}
C {devices/lab_pin.sym} 820 100 0 1 {name=l28 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MIN W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {weak pull-down of the same inverter} 1240 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l29 lab=fb}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l30 lab=sense}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l32 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MG W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {regenerative pull-down, so the decision snaps} 40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=sense}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=fb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=regen}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MFR W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clears the latch during reset against the strong pull-up, from any start state} 440 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=fb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=RST}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MGR W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {keeps the pull-down off during the precharge} 840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 0 1 {name=l41 lab=regen}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=RST_N}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MOP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output driver, edge well under 1 ns into the next XIN} 1240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=fb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MON W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output driver} 40 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=OUT}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=fb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MX W=6 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {cuts the finish once the unit has fired, so the node stops near the threshold} 440 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 470 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 380 500 0 0 {name=l54 lab=fb}
C {devices/lab_pin.sym} 420 530 0 1 {name=l55 lab=finish}
C {devices/lab_pin.sym} 420 500 0 1 {name=l56 lab=VDD}
