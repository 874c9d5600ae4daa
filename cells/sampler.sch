v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler.sch  positive-edge TSPC flip-flop} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=Q}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {D stage, size shared with the splitter input} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=A1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {D stage, size shared with the splitter input} 40 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=A1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=A}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {D stage, size shared with the splitter input} 40 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M4 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharges B while CLK is low} 540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 520 30 0 1 {name=l15 lab=B}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=M5 W=1.3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {sets where A is read, balances rising and falling apertures} 540 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 90 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} 480 120 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 520 150 0 1 {name=l19 lab=B1}
C {devices/lab_pin.sym} 520 120 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=M6 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {wide, so a late rising D cannot discharge A before B is read} 540 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 210 0 1 {name=l21 lab=B1}
C {devices/lab_pin.sym} 480 240 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 520 270 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 240 0 1 {name=l24 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output stage pull-up} 1040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l27 lab=QN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=M8 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output stage, transparent while CLK is high} 1040 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l29 lab=QN}
C {devices/lab_pin.sym} 980 120 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l31 lab=C1}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=M9 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output stage pull-down} 1040 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l33 lab=C1}
C {devices/lab_pin.sym} 980 240 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l36 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M10 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives about 5 fF into the logic bridge} 1540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l38 lab=QN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l39 lab=Q}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=M11 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives about 5 fF into the logic bridge} 1540 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l41 lab=Q}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l42 lab=QN}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l44 lab=VSS}
