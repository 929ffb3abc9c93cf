v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {precharge.sch    bitline precharge and equalizer} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=PCB}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPBL W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores a written bitline within the CLK low phase at ss, -40 C, 1.5 V} 100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPBLB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MPBL} 500 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 30 0 0 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MEQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {shares charge after a write, small to keep C_BL down} 900 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 30 0 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
