v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arbiter.sch  NAND mutex on the chain requests} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=REQ_H}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=REQ_L}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=RST}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=WIN_H}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=WIN_L}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1H W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {request inverter, gated by RST; series pair} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=REQ_H}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nr_h}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MP2H W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {same as MP1, series pair} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=nr_h}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=RST}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=x_h}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1H W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {request inverter pull-down} 40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=x_h}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=REQ_H}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN2H W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clears the latch input during reset} 40 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 lab=x_h}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=RST}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP3H W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {latch pull-up, request side} 340 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=x_h}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=q_h_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MP4H W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {latch pull-up, feedback side} 340 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 280 150 0 0 {name=l22 lab=q_l_n}
C {devices/lab_pin.sym} 320 180 0 1 {name=l23 lab=q_h_n}
C {devices/lab_pin.sym} 320 150 0 1 {name=l24 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN3H W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {feedback on the upper stack position in both halves} 340 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 1 {name=l25 lab=q_h_n}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=q_l_n}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 lab=st_h}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MN4H W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {request on the lower stack position in both halves} 340 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 420 0 1 {name=l29 lab=st_h}
C {devices/lab_pin.sym} 280 450 0 0 {name=l30 lab=x_h}
C {devices/lab_pin.sym} 320 480 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 450 0 1 {name=l32 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP5H W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output buffer; weak pull-up keeps WIN low while the latch is metastable} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=q_h_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 lab=WIN_H}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN5H W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output buffer pull-down} 640 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l37 lab=WIN_H}
C {devices/lab_pin.sym} 580 150 0 0 {name=l38 lab=q_h_n}
C {devices/lab_pin.sym} 620 180 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 1 {name=l40 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1L W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {request inverter, gated by RST; series pair} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=REQ_L}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 lab=nr_l}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MP2L W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {same as MP1, series pair} 1240 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l45 lab=nr_l}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l46 lab=RST}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l47 lab=x_l}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l48 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN1L W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {request inverter pull-down} 1240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=x_l}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=REQ_L}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l52 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MN2L W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {clears the latch input during reset} 1240 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l53 lab=x_l}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l54 lab=RST}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l56 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3L W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {latch pull-up, request side} 1540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l58 lab=x_l}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l59 lab=q_l_n}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l60 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MP4L W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {latch pull-up, feedback side} 1540 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l62 lab=q_h_n}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l63 lab=q_l_n}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l64 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN3L W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {feedback on the upper stack position in both halves} 1540 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l65 lab=q_l_n}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l66 lab=q_h_n}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l67 lab=st_l}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l68 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MN4L W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {request on the lower stack position in both halves} 1540 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l69 lab=st_l}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l70 lab=x_l}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l72 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP5L W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {output buffer; weak pull-up keeps WIN low while the latch is metastable} 1840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 lab=q_l_n}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l75 lab=WIN_L}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l76 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MN5L W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {output buffer pull-down} 1840 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l77 lab=WIN_L}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l78 lab=q_l_n}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l80 lab=VSS}
