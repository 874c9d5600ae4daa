v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {corrector_unit.sch  one unit leg} -400 -220 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=VBL}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=D}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=8 nf=1 model=pfet_01v8 spiceprefix=X}
T {long channel, about 130 nA at 0.25 V overdrive, well matched for its current} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=D}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

