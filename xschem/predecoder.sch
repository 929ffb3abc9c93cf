v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {predecoder.sch    static 2:4 NAND predecoder} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=A1}
C {opin.sym} -300 80 0 0 {name=p3 lab=P0}
C {opin.sym} -300 120 0 0 {name=p4 lab=P1}
C {opin.sym} -300 160 0 0 {name=p5 lab=P2}
C {opin.sym} -300 200 0 0 {name=p6 lab=P3}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two NAND inputs, sets the deselect edge} 100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=A0}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNI0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down of the complement, deselect edge} 500 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=A0}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPI1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two NAND inputs, sets the deselect edge} 900 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 30 0 0 {name=l9 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNI1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down of the complement, deselect edge} 1300 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1420 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPA0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 1700 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 30 0 0 {name=l17 sig_type=std_logic lab=P0B}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPB0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 2100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2220 30 0 0 {name=l21 sig_type=std_logic lab=P0B}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 2220 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNA0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 100 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=P0B}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=STACK0}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 500 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 170 0 0 {name=l29 sig_type=std_logic lab=STACK0}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 620 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPO0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 900 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 230 0 0 {name=l33 sig_type=std_logic lab=P0}
C {lab_pin.sym} 980 200 0 0 {name=l34 sig_type=std_logic lab=P0B}
C {lab_pin.sym} 1020 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNO0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 1300 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 170 0 0 {name=l37 sig_type=std_logic lab=P0}
C {lab_pin.sym} 1380 200 0 0 {name=l38 sig_type=std_logic lab=P0B}
C {lab_pin.sym} 1420 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 1700 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 230 0 0 {name=l41 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1780 200 0 0 {name=l42 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1820 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 2100 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2220 230 0 0 {name=l45 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2180 200 0 0 {name=l46 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 2220 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNA1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 100 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 370 0 0 {name=l49 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=A0}
C {lab_pin.sym} 220 430 0 0 {name=l51 sig_type=std_logic lab=STACK1}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 500 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 370 0 0 {name=l53 sig_type=std_logic lab=STACK1}
C {lab_pin.sym} 580 400 0 0 {name=l54 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 620 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPO1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 900 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 430 0 0 {name=l57 sig_type=std_logic lab=P1}
C {lab_pin.sym} 980 400 0 0 {name=l58 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1020 370 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNO1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 1300 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 370 0 0 {name=l61 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1380 400 0 0 {name=l62 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1420 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPA2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 1700 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 430 0 0 {name=l65 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1780 400 0 0 {name=l66 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1820 370 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MPB2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 2100 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2220 430 0 0 {name=l69 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2180 400 0 0 {name=l70 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2220 370 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNA2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 100 660 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 570 0 0 {name=l73 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 220 630 0 0 {name=l75 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 220 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNB2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 500 660 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 570 0 0 {name=l77 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 580 600 0 0 {name=l78 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPO2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 900 660 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 630 0 0 {name=l81 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 600 0 0 {name=l82 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1020 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNO2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 1300 660 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 570 0 0 {name=l85 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1380 600 0 0 {name=l86 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1420 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPA3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 1700 660 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 630 0 0 {name=l89 sig_type=std_logic lab=P3B}
C {lab_pin.sym} 1780 600 0 0 {name=l90 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1820 570 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=MPB3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 2100 660 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2220 630 0 0 {name=l93 sig_type=std_logic lab=P3B}
C {lab_pin.sym} 2180 600 0 0 {name=l94 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2220 570 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNA3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 100 860 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 770 0 0 {name=l97 sig_type=std_logic lab=P3B}
C {lab_pin.sym} 180 800 0 0 {name=l98 sig_type=std_logic lab=A0}
C {lab_pin.sym} 220 830 0 0 {name=l99 sig_type=std_logic lab=STACK3}
C {lab_pin.sym} 220 800 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNB3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 500 860 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 770 0 0 {name=l101 sig_type=std_logic lab=STACK3}
C {lab_pin.sym} 580 800 0 0 {name=l102 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 830 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPO3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 900 860 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 830 0 0 {name=l105 sig_type=std_logic lab=P3}
C {lab_pin.sym} 980 800 0 0 {name=l106 sig_type=std_logic lab=P3B}
C {lab_pin.sym} 1020 770 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MNO3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 1300 860 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 770 0 0 {name=l109 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1380 800 0 0 {name=l110 sig_type=std_logic lab=P3B}
C {lab_pin.sym} 1420 830 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
