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

D and REF are held on twin complementary switches. The PMOS gate drives the NMOS gate
through one strong inverter, so the PMOS opens about 25 ps first. The aperture follows
the device that opens last (+76 ps at ss with the PMOS last), and the NMOS still sets
it alone, so the asymmetry stays at +11 ps at ss and -6 ps at fs.} -400 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=Q}

T {Reference} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRA1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {splitter MP1 unit, gated by CLK} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ra1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MRB1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {splitter MP2 unit} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=ra1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=REF}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRN1 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {splitter MN1 unit} 40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=REF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=REF}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=rn1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MRF W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {footer, wide for a small drop} 40 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 lab=rn1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=ck1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MCP W=5 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
T {holds REF while CLK is high} 40 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=REF}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MCN W=5 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
T {REF to ground half} 40 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 720 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=REF}
C {devices/lab_pin.sym} 20 780 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l24 lab=VSS}

T {Clocks} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MK1P W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives the switch gate driver} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=ck1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MK1N W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives the switch gate driver} 640 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l29 lab=ck1}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 620 180 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MK2P W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {sense timing} 640 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=ck1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l35 lab=cks}
C {devices/lab_pin.sym} 620 300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MK2N W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {sense timing} 640 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 420 0 1 {name=l37 lab=cks}
C {devices/lab_pin.sym} 580 450 0 0 {name=l38 lab=ck1}
C {devices/lab_pin.sym} 620 480 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 450 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MK3P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {delay chain} 640 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l42 lab=cks}
C {devices/lab_pin.sym} 620 630 0 1 {name=l43 lab=ck3}
C {devices/lab_pin.sym} 620 600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MK3N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {delay chain} 640 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 720 0 1 {name=l45 lab=ck3}
C {devices/lab_pin.sym} 580 750 0 0 {name=l46 lab=cks}
C {devices/lab_pin.sym} 620 780 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 750 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MK4P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {delay chain} 640 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 900 0 0 {name=l50 lab=ck3}
C {devices/lab_pin.sym} 620 930 0 1 {name=l51 lab=ck4}
C {devices/lab_pin.sym} 620 900 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MK4N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {delay chain} 640 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l53 lab=ck4}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l54 lab=ck3}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MTBP1 W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {wide, sharp PMOS switch gate} 640 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l58 lab=ck1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l59 lab=tgb}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1350 0 0 {name=MTBP2 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NAND pull-up} 640 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l62 lab=ck3}
C {devices/lab_pin.sym} 620 1380 0 1 {name=l63 lab=tgb}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MTBN1 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NAND pull-down, stacked} 640 1480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l65 lab=tgb}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l66 lab=ck1}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l67 lab=tb1}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1650 0 0 {name=MTBN2 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NAND pull-down, stacked} 640 1630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l69 lab=tb1}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l70 lab=ck3}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MTGP1 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NMOS switch gate follows one stage later} 640 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l74 lab=tgb}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l75 lab=tg}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=MTGN1 W=6 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {wide, so the NMOS switches open sharply} 640 1930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l77 lab=tg}
C {devices/lab_pin.sym} 580 1950 0 0 {name=l78 lab=tgb}
C {devices/lab_pin.sym} 620 1980 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MENP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {sense enable, after the switches open} 640 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l82 lab=cks}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l83 lab=enb}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 0 0 {name=MENP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NAND pull-up} 640 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2220 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l86 lab=ck4}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l87 lab=enb}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MENN1 W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NAND pull-down, stacked} 640 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l89 lab=enb}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l90 lab=cks}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l91 lab=en1}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2550 0 0 {name=MENN2 W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {NAND pull-down, stacked} 640 2530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2520 0 1 {name=l93 lab=en1}
C {devices/lab_pin.sym} 580 2550 0 0 {name=l94 lab=ck4}
C {devices/lab_pin.sym} 620 2580 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 620 2550 0 1 {name=l96 lab=VSS}

T {Track and hold} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MSDN W=4 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {low threshold, short lag at mid-rail} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l97 lab=hd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l98 lab=tg}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l99 lab=D}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MSDP W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {short channel, near the NMOS strength} 1240 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l101 lab=D}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l102 lab=tgb}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l103 lab=hd}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MSRN W=4 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {twin of MSDN} 1240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l105 lab=hr}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l106 lab=tg}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l107 lab=REF}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MSRP W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {twin of MSDP} 1240 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l109 lab=REF}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l110 lab=tgb}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l111 lab=hr}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l112 lab=VDD}

T {Sense stage} 1800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MT W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {tail, as one input} 1840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l115 lab=tail}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 150 0 0 {name=MI1 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {input, low threshold for a held level near VDD at fs} 1840 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l117 lab=tail}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l118 lab=hd}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l119 lab=xd}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MI2 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {input, twin of MI1} 1840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l121 lab=tail}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l122 lab=hr}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l123 lab=xr}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MPL W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {regeneration} 1840 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l125 lab=xd}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l126 lab=or}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l127 lab=od}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPR W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {regeneration} 1840 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l129 lab=xr}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l130 lab=od}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l131 lab=or}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MNL W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {regeneration} 1840 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l133 lab=od}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l134 lab=or}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MNR W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {regeneration} 1840 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l137 lab=or}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l138 lab=od}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1050 0 0 {name=MDC1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset low} 1840 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1020 0 1 {name=l141 lab=od}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l142 lab=enb}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MDC2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset low} 1840 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l145 lab=or}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l146 lab=enb}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1350 0 0 {name=MDC3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset low} 1840 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1320 0 1 {name=l149 lab=xd}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l150 lab=enb}
C {devices/lab_pin.sym} 1820 1380 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1820 1350 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MDC4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset low} 1840 1480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l153 lab=xr}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l154 lab=enb}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l156 lab=VSS}

T {Latch} 2400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MAP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NOR latch, or sets} 2440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l158 lab=or}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l159 lab=na}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=MAP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {stacked pull-up} 2440 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l161 lab=na}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l162 lab=qb}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l163 lab=qa}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MAN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l165 lab=qa}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l166 lab=or}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MAN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l169 lab=qa}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l170 lab=qb}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {NOR latch, od resets} 2440 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l174 lab=od}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l175 lab=nb}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 750 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {stacked pull-up} 2440 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l177 lab=nb}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l178 lab=qa}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l179 lab=qb}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l181 lab=qb}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l182 lab=od}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1050 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1020 0 1 {name=l185 lab=qb}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l186 lab=qa}
C {devices/lab_pin.sym} 2420 1080 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2420 1050 0 1 {name=l188 lab=VSS}

T {Output} 3000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MQP W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives the logic input} 3040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l190 lab=qa}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l191 lab=Q}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=MQN W=0.75 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives the logic input} 3040 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 120 0 1 {name=l193 lab=Q}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l194 lab=qa}
C {devices/lab_pin.sym} 3020 180 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 3020 150 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MXP W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {dummy load, keeps the latch balanced} 3040 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l198 lab=qb}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l199 lab=qx}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 450 0 0 {name=MXN W=0.75 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {dummy load} 3040 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 420 0 1 {name=l201 lab=qx}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l202 lab=qb}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l204 lab=VSS}
