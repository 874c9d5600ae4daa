v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {splitter.sch  matched true and complement phase gating} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=OPEN}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=DONE}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=HOLD}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=PHASE_H}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=PHASE_L}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {input stage as the sampler D stage; clock position tied on} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=t1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MP2 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {sampler D-stage size, so both see one trip point} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=t1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {sampler D-stage size} 40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP3 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {copy of the input stage, so its edge asymmetry tracks MP1-MN1; its clock position takes HOLD, on while the monitor runs} 340 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=HOLD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=t2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MP4 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {copy of MP2} 340 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 1 {name=l17 lab=t2}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 320 180 0 1 {name=l19 lab=y}
C {devices/lab_pin.sym} 320 150 0 1 {name=l20 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN2 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {copy of MN1} 340 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MP5 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {trim load on y; y carries twice the load of x, which cancels the doubled x asymmetry} 340 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 420 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 450 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 320 480 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 320 450 0 1 {name=l28 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN3 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {trim load on y, NMOS half} 340 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l30 lab=y}
C {devices/lab_pin.sym} 320 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l32 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP6H W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {gate of chain H; both gates identical and driven on pin A} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=DONE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 lab=k_h}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MP7H W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {signal pull-up, drives four phase switches} 640 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l37 lab=k_h}
C {devices/lab_pin.sym} 580 150 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 620 180 0 1 {name=l39 lab=PHASE_H}
C {devices/lab_pin.sym} 620 150 0 1 {name=l40 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP8H W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {OPEN pull-up} 640 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 1 {name=l41 lab=k_h}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=OPEN}
C {devices/lab_pin.sym} 620 330 0 1 {name=l43 lab=PHASE_H}
C {devices/lab_pin.sym} 620 300 0 1 {name=l44 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN4H W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {signal on the upper stack position} 940 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l45 lab=PHASE_H}
C {devices/lab_pin.sym} 880 0 0 0 {name=l46 lab=y}
C {devices/lab_pin.sym} 920 30 0 1 {name=l47 lab=m_h}
C {devices/lab_pin.sym} 920 0 0 1 {name=l48 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MN5H W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {OPEN on the lower stack position} 940 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 120 0 1 {name=l49 lab=m_h}
C {devices/lab_pin.sym} 880 150 0 0 {name=l50 lab=OPEN}
C {devices/lab_pin.sym} 920 180 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 920 150 0 1 {name=l52 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MN6H W=0.42 L=0.4 nf=1 model=nfet_01v8 spiceprefix=X}
T {DONE holds the phase active; long channel so DONE acts as late as OPEN through the MN4-MN5 stack} 940 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 270 0 1 {name=l53 lab=PHASE_H}
C {devices/lab_pin.sym} 880 300 0 0 {name=l54 lab=DONE}
C {devices/lab_pin.sym} 920 330 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=l56 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP6L W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {gate of chain L; both gates identical and driven on pin A} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 lab=DONE}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l59 lab=k_l}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l60 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MP7L W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {signal pull-up, drives four phase switches} 1240 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l61 lab=k_l}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l62 lab=x}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l63 lab=PHASE_L}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l64 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP8L W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {OPEN pull-up} 1240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l65 lab=k_l}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l66 lab=OPEN}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l67 lab=PHASE_L}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l68 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN4L W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {signal on the upper stack position} 1540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l69 lab=PHASE_L}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l71 lab=m_l}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l72 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MN5L W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {OPEN on the lower stack position} 1540 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l73 lab=m_l}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l74 lab=OPEN}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l76 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN6L W=0.42 L=0.4 nf=1 model=nfet_01v8 spiceprefix=X}
T {DONE holds the phase active; long channel so DONE acts as late as OPEN through the MN4-MN5 stack} 1540 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l77 lab=PHASE_L}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l78 lab=DONE}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l80 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MNQ W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {holds y low once HOLD cuts MP3; the input stage keeps running, so FAST sees the same load held or not; minimum size beside the y trim} 340 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 720 0 1 {name=l81 lab=y}
C {devices/lab_pin.sym} 280 750 0 0 {name=l82 lab=HOLD}
C {devices/lab_pin.sym} 320 780 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 320 750 0 1 {name=l84 lab=VSS}
