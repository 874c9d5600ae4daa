v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {corrector_fine.sch  quarter and half legs from series units} -400 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -400 -120 0 0 {name=p2 lab=VBL}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=L0}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=L1}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M01 W=0.42 L=8 nf=1 model=pfet_01v8 spiceprefix=X}
T {four units in series, quarter current} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=q1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M02 W=0.42 L=8 nf=1 model=pfet_01v8 spiceprefix=X}
T {unit} 540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=q1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=VBL}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=q2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M03 W=0.42 L=8 nf=1 model=pfet_01v8 spiceprefix=X}
T {unit} 1040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=q2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=VBL}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=q3}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M04 W=0.42 L=8 nf=1 model=pfet_01v8 spiceprefix=X}
T {unit} 1540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=q3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=VBL}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=L0}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M11 W=0.42 L=8 nf=1 model=pfet_01v8 spiceprefix=X}
T {two units in series, half current} 40 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=VBL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=h1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M12 W=0.42 L=8 nf=1 model=pfet_01v8 spiceprefix=X}
T {unit} 540 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 170 0 1 {name=l21 lab=h1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l22 lab=VBL}
C {devices/lab_pin.sym} 520 230 0 1 {name=l23 lab=L1}
C {devices/lab_pin.sym} 520 200 0 1 {name=l24 lab=VDD}

