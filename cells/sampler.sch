v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler.sch  track-and-hold sampler at the monitor trip point} -400 -500 0 0 0.4 0.4 {}
T {REF is one unit of the splitter input stage with its input tied to its output, so it
sits at the monitor trip point at every corner. A stack of four units drew less current
but missed the trip point by -21 mV at sf and +10 mV at fs. The unit is powered only
while CLK is low, its header gate taking the place of the grounded splitter gate, and
the MOS capacitor holds REF while CLK is high. It draws 10 uA at tt while powered.

D and REF are held on twin complementary switches. Both gate drivers start from ck1,
and the pass gate delays tgb so that it starts to rise about 5 ps before tg starts to
fall. The switches are small because D couples into their gates through the channel,
which moved the gate edges by up to 10 ps with the direction of D. The PMOS is seven
times the NMOS width because at the cold corners a falling D near the high rail is
carried by the PMOS alone, the NMOS being held off by body effect.} -400 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=Q}

T {Reference} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRA1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {splitter MP1 unit, gated by CLK} 40 -20 0 0 0.2 0.2 {} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ra1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MRB1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {splitter MP2 unit} 40 130 0 0 0.2 0.2 {} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=ra1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=REF}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRN1 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {splitter MN1 unit} 40 280 0 0 0.2 0.2 {} 40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=REF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=REF}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=rn1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MRF W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {footer, wide for a small drop} 40 430 0 0 0.2 0.2 {} 40 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 lab=rn1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=cka}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MCP W=5 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
T {holds REF while CLK is high} 40 580 0 0 0.2 0.2 {} 40 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=REF}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MCN W=5 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
T {REF to ground half} 40 730 0 0 0.2 0.2 {} 40 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 720 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=REF}
C {devices/lab_pin.sym} 20 780 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l24 lab=VSS}

T {Clocks} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MK1P W=6 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives both switch gate paths} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=ck1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MK1N W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives both switch gate paths} 640 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l29 lab=ck1}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 620 180 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MKAP W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {reference and sense timing} 640 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 620 330 0 1 {name=l35 lab=cka}
C {devices/lab_pin.sym} 620 300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MKAN W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reference and sense timing} 640 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 420 0 1 {name=l37 lab=cka}
C {devices/lab_pin.sym} 580 450 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 620 480 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 450 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MKPP W=6 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {pre-driver of tg} 640 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l42 lab=ck1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l43 lab=ckp}
C {devices/lab_pin.sym} 620 600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MKPN W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {pre-driver of tg} 640 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 720 0 1 {name=l45 lab=ckp}
C {devices/lab_pin.sym} 580 750 0 0 {name=l46 lab=ck1}
C {devices/lab_pin.sym} 620 780 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 750 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MDPN W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {delays tgb to about 10 ps ahead of tg} 640 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 1 {name=l49 lab=ck1}
C {devices/lab_pin.sym} 580 900 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 620 930 0 1 {name=l51 lab=ck1d}
C {devices/lab_pin.sym} 620 900 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=MDPP W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {delays tgb to about 10 ps ahead of tg} 640 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l53 lab=ck1d}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l55 lab=ck1}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MK2P W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {sense timing} 640 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l58 lab=cka}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l59 lab=cks}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=MK2N W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {sense timing} 640 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l61 lab=cks}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l62 lab=cka}
C {devices/lab_pin.sym} 620 1380 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MK3P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {delay chain} 640 580 0 0 0.2 0.2 {} 640 1480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l66 lab=cks}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l67 lab=ck3}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1650 0 0 {name=MK3N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {delay chain} 640 730 0 0 0.2 0.2 {} 640 1630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l69 lab=ck3}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l70 lab=cks}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MK4P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {delay chain} 640 880 0 0 0.2 0.2 {} 640 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l74 lab=ck3}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l75 lab=ck4}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=MK4N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {delay chain} 640 1030 0 0 0.2 0.2 {} 640 1930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l77 lab=ck4}
C {devices/lab_pin.sym} 580 1950 0 0 {name=l78 lab=ck3}
C {devices/lab_pin.sym} 620 1980 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MTBP1 W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {sharp PMOS switch gate} 640 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l82 lab=ck1d}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l83 lab=tgb}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2250 0 0 {name=MTBN1 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {PMOS switch gate} 640 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2220 0 1 {name=l85 lab=tgb}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l86 lab=ck1d}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MTGP1 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NMOS switch gate} 640 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l90 lab=ckp}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l91 lab=tg}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2550 0 0 {name=MTGN1 W=6 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {sharp NMOS switch gate} 640 2530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2520 0 1 {name=l93 lab=tg}
C {devices/lab_pin.sym} 580 2550 0 0 {name=l94 lab=ckp}
C {devices/lab_pin.sym} 620 2580 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 620 2550 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2700 0 0 {name=MENP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {sense enable, after the switches open} 640 2080 0 0 0.2 0.2 {} 640 2680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l98 lab=cks}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l99 lab=enb}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2850 0 0 {name=MENP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NAND pull-up} 640 2230 0 0 0.2 0.2 {} 640 2830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2820 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 580 2850 0 0 {name=l102 lab=ck4}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l103 lab=enb}
C {devices/lab_pin.sym} 620 2850 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MENN1 W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NAND pull-down, stacked} 640 2380 0 0 0.2 0.2 {} 640 2980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l105 lab=enb}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l106 lab=cks}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l107 lab=en1}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3150 0 0 {name=MENN2 W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NAND pull-down, stacked} 640 2530 0 0 0.2 0.2 {} 640 3130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3120 0 1 {name=l109 lab=en1}
C {devices/lab_pin.sym} 580 3150 0 0 {name=l110 lab=ck4}
C {devices/lab_pin.sym} 620 3180 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 620 3150 0 1 {name=l112 lab=VSS}

T {Track and hold} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MSDN W=0.42 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, small kick on tg} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l113 lab=hd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l114 lab=tg}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l115 lab=D}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MSDP W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {carries a falling D at the cold corners} 1240 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l117 lab=D}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l118 lab=tgb}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l119 lab=hd}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MSRN W=0.42 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {twin of MSDN} 1240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l121 lab=hr}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l122 lab=tg}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l123 lab=REF}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MSRP W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {twin of MSDP} 1240 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l125 lab=REF}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l126 lab=tgb}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l127 lab=hr}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l128 lab=VDD}

T {Sense stage} 1800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MT W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {tail, as one input} 1840 -20 0 0 0.2 0.2 {} 1840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l130 lab=enb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l131 lab=tail}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 150 0 0 {name=MI1 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {input, low threshold for a held level near VDD at fs} 1840 130 0 0 0.2 0.2 {} 1840 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l133 lab=tail}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l134 lab=hd}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l135 lab=xd}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MI2 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {input, twin of MI1} 1840 280 0 0 0.2 0.2 {} 1840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l137 lab=tail}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l138 lab=hr}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l139 lab=xr}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MPL W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {regeneration} 1840 430 0 0 0.2 0.2 {} 1840 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l141 lab=xd}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l142 lab=or}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l143 lab=od}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPR W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {regeneration} 1840 580 0 0 0.2 0.2 {} 1840 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l145 lab=xr}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l146 lab=od}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l147 lab=or}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MNL W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {regeneration} 1840 730 0 0 0.2 0.2 {} 1840 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l149 lab=od}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l150 lab=or}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MNR W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {regeneration} 1840 880 0 0 0.2 0.2 {} 1840 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l153 lab=or}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l154 lab=od}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1050 0 0 {name=MDC1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset low} 1840 1030 0 0 0.2 0.2 {} 1840 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1020 0 1 {name=l157 lab=od}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l158 lab=enb}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MDC2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset low} 1840 1180 0 0 0.2 0.2 {} 1840 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l161 lab=or}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l162 lab=enb}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1350 0 0 {name=MDC3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset low} 1840 1330 0 0 0.2 0.2 {} 1840 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1320 0 1 {name=l165 lab=xd}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l166 lab=enb}
C {devices/lab_pin.sym} 1820 1380 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1820 1350 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MDC4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset low} 1840 1480 0 0 0.2 0.2 {} 1840 1480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l169 lab=xr}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l170 lab=enb}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l172 lab=VSS}

T {Latch} 2400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MAP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NOR latch, or sets} 2440 -20 0 0 0.2 0.2 {} 2440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l174 lab=or}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l175 lab=na}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=MAP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {stacked pull-up} 2440 130 0 0 0.2 0.2 {} 2440 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l177 lab=na}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l178 lab=qb}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l179 lab=qa}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MAN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 280 0 0 0.2 0.2 {} 2440 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l181 lab=qa}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l182 lab=or}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MAN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 430 0 0 0.2 0.2 {} 2440 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l185 lab=qa}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l186 lab=qb}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NOR latch, od resets} 2440 580 0 0 0.2 0.2 {} 2440 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l190 lab=od}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l191 lab=nb}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 750 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {stacked pull-up} 2440 730 0 0 0.2 0.2 {} 2440 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l193 lab=nb}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l194 lab=qa}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l195 lab=qb}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 880 0 0 0.2 0.2 {} 2440 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l197 lab=qb}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l198 lab=od}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1050 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 1030 0 0 0.2 0.2 {} 2440 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1020 0 1 {name=l201 lab=qb}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l202 lab=qa}
C {devices/lab_pin.sym} 2420 1080 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 2420 1050 0 1 {name=l204 lab=VSS}

T {Output} 3000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MQP W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives the logic input} 3040 -20 0 0 0.2 0.2 {} 3040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l206 lab=qa}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l207 lab=Q}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=MQN W=0.75 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives the logic input} 3040 130 0 0 0.2 0.2 {} 3040 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 120 0 1 {name=l209 lab=Q}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l210 lab=qa}
C {devices/lab_pin.sym} 3020 180 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 3020 150 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MXP W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {dummy load, keeps the latch balanced} 3040 280 0 0 0.2 0.2 {} 3040 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l214 lab=qb}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l215 lab=qx}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 450 0 0 {name=MXN W=0.75 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {dummy load} 3040 430 0 0 0.2 0.2 {} 3040 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 420 0 1 {name=l217 lab=qx}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l218 lab=qb}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l220 lab=VSS}
