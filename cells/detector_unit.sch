v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector_unit.sch  short detector unit of a chain} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=PHASE}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=XIN}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=RST}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=RST_N}
C {devices/opin.sym} -300 -20 0 0 {name=p8 lab=OUT}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {starver, about 10 uA so the unit takes under 1 ns; short channel keeps the drain charge swung each cycle small} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=src}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=M2 W=1 L=0.35 nf=1 model=pfet_01v8 spiceprefix=X}
T {XIN switch; standard threshold, because an lvt switch leaks enough at 125 C to fire the unit early} 40 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 20 0 1 {name=l5 lab=src}
C {devices/lab_pin.sym} -20 50 0 0 {name=l6 lab=XIN}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 lab=arm}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M3 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {phase switch, minimum size; it never gates once the unit is enabled} 40 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=arm}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=PHASE}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=node}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clears the small node during reset} 340 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 lab=node}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=RST}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 W=0.7 L=0.7 nf=1 model=nfet_01v8 spiceprefix=X}
T {sense device; small, so the node is a few fF} 40 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=node}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M6 W=0.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge of OUT, small load on the next XIN} 40 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l22 lab=RST_N}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l24 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M7 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {keeper inverter} 640 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 220 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 620 280 0 1 {name=l27 lab=out_n}
C {devices/lab_pin.sym} 620 250 0 1 {name=l28 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M8 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {keeper inverter} 640 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l29 lab=out_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 620 430 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l32 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M9 W=0.42 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper, as in the first unit} 340 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l34 lab=out_n}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l36 lab=VDD}
