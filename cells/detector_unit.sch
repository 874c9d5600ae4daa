v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector_unit.sch  short detector unit of a chain} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=XIN}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=RST_N}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=OUT}

C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MX W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {XIN switch straight from VDD, so the unit is a short logic delay into its drawn node; the 1 um NMOS MR still overpowers it at reset} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=XIN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=node}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MR W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clears the node against XIN, so the precharge of OUT wins from any start state} 440 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=node}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=RST}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MH W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {holds the node low until OUT falls; weak, so XIN overrides it} 840 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l9 lab=node}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MS W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {sense device, wide for the drawn link of about 20 fF to the next unit} 1240 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l14 lab=node}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP W=0.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge of OUT} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=RST_N}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MK W=0.42 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper against leakage at 125 C} 440 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=out_n}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MIP W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {keeper inverter} 840 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 70 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 100 0 0 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 820 130 0 1 {name=l27 lab=out_n}
C {devices/lab_pin.sym} 820 100 0 1 {name=l28 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MIN W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {keeper inverter} 1240 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l29 lab=out_n}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l32 lab=VSS}

