v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {write_driver.sch    cross-coupled bitline write driver} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=WDE}
C {ipin.sym} -300 120 0 0 {name=p4 lab=D}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MHBL W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds BL high while BLB is written, off in reads} 100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MHBLB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MHBL} 500 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 30 0 0 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=BL}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MEBL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable next to the bitline, so C_BL does not depend on D} 900 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=WDE}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=STACKBL}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MDBL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {with MEBL, flips the cell well within 1 ns at fs, 105 C, 1.5 V} 1300 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 sig_type=std_logic lab=STACKBL}
C {lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1420 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MEBLB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MEBL} 1700 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=WDE}
C {lab_pin.sym} 1820 30 0 0 {name=l19 sig_type=std_logic lab=STACKBLB}
C {lab_pin.sym} 1820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MDBLB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MDBL} 2100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 sig_type=std_logic lab=STACKBLB}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 2220 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MINVP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {data inverter, settles long before WDE rises} 100 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 230 0 0 {name=l25 sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data inverter} 500 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 170 0 0 {name=l29 sig_type=std_logic lab=DB}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
