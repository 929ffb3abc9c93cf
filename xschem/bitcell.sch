v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -400 0 0 0.3 0.3 {}
T {bitcell.sch    6T bitcell with MIM hardening capacitor} -400 -370 0 0 0.3 0.3 {}
T {============================================================} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPU1 W=0.42 L=0.30 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long pull-up: write margin at fs, 1.5 V} 100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPD1 W=0.80 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.6 x access: read SNM at sf, 1.5 V} 500 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MPG1 W=0.50 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {near-minimum L: write strength, read current} 900 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPU2 W=0.42 L=0.30 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long pull-up: write margin at fs, 1.5 V} 1300 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 30 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MPD2 W=0.80 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.6 x access: read SNM at sf, 1.5 V} 1700 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MPG2 W=0.50 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {near-minimum L: write strength, read current} 2100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 2220 30 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CMIM W=1.65 L=1.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {5 fF to 8 fF at every cap corner: Qcrit} 100 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 200 170 0 0 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 200 230 0 0 {name=l26 sig_type=std_logic lab=QB}
