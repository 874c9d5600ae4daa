v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  10 uA reference, starving biases VBN VBP} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -300 -220 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -300 -180 0 0 {name=p6 lab=VBP}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {enable switch into the decoupled VBN, no DC current. Low threshold, so it still conducts at ss and -40 C} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=VBN}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=M11 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS half of the enable switch, low threshold as M1} -160 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l41 lab=IBIAS}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l42 lab=EN_N}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l43 lab=VBN}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l44 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=2 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {reference diode; every NMOS starver is W=2k L=1 for k x 10 uA} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {holds VBN at VSS when disabled} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=EN_N}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 W=10 L=10 nf=1 model=nfet_01v8 spiceprefix=X}
T {VBN decoupling to VSS, about 0.8 pF; small enough to settle in 0.2 us} 40 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 W=2 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {mirror of M2, 10 uA into the PMOS diode} 440 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 380 100 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l20 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M6 W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS diode; every PMOS starver is W=4k L=1 for k x 10 uA} 440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M7 W=0.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {holds VBP at VDD when disabled} 440 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M8 W=10 L=10 nf=1 model=pfet_01v8 spiceprefix=X}
T {VBP decoupling to VDD, so supply steps keep every starving VSG} 440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l32 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=M9 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {enable inverter PMOS} 840 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l35 lab=EN_N}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=M10 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {enable inverter NMOS} 840 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 20 0 1 {name=l37 lab=EN_N}
C {devices/lab_pin.sym} 780 50 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 820 80 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 50 0 1 {name=l40 lab=VSS}
