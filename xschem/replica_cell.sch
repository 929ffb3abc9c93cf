v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -400 0 0 0.3 0.3 {}
T {replica_cell.sch    bitcell copy that always reads 0} -400 -370 0 0 0.3 0.3 {}
T {============================================================} -400 -340 0 0 0.3 0.3 {}
N -60 -200 0 -200 {lab=VDD}
N 0 -200 80 -200 {lab=VDD}
N 80 -200 140 -200 {lab=VDD}
N 140 -200 480 -200 {lab=VDD}
N 480 -200 560 -200 {lab=VDD}
N 80 -130 80 -200 {lab=VDD}
N 80 -100 0 -100 {lab=VDD}
N 0 -100 0 -200 {lab=VDD}
N 480 -130 480 -200 {lab=VDD}
N 480 -100 560 -100 {lab=VDD}
N 560 -100 560 -200 {lab=VDD}
N -400 200 -300 200 {lab=VSS}
N -300 200 0 200 {lab=VSS}
N 0 200 80 200 {lab=VSS}
N 80 200 480 200 {lab=VSS}
N 480 200 560 200 {lab=VSS}
N 560 200 860 200 {lab=VSS}
N 80 130 80 200 {lab=VSS}
N 80 100 0 100 {lab=VSS}
N 0 100 0 200 {lab=VSS}
N 480 130 480 200 {lab=VSS}
N 480 100 560 100 {lab=VSS}
N 560 100 560 200 {lab=VSS}
N -300 -30 -300 200 {lab=VSS}
N 860 30 860 200 {lab=VSS}
N -270 -30 -50 -30 {lab=Q}
N -50 -30 80 -30 {lab=Q}
N 80 -30 280 -30 {lab=Q}
N 280 -30 420 -30 {lab=Q}
N 80 -70 80 -30 {lab=Q}
N 80 -30 80 70 {lab=Q}
N 440 -100 420 -100 {lab=Q}
N 420 -100 420 -30 {lab=Q}
N 420 -30 420 100 {lab=Q}
N 420 100 440 100 {lab=Q}
N 830 30 480 30 {lab=VDD}
N 480 30 280 30 {lab=VDD}
N 280 30 140 30 {lab=VDD}
N 480 -70 480 30 {lab=VDD}
N 480 30 480 70 {lab=VDD}
N 120 -100 140 -100 {lab=VDD}
N 140 -100 140 30 {lab=VDD}
N 140 30 140 100 {lab=VDD}
N 140 100 120 100 {lab=VDD}
N 140 -100 140 -200 {lab=VDD}
N -400 -260 -300 -260 {lab=RWL}
N -300 -260 860 -260 {lab=RWL}
N -300 -260 -300 -70 {lab=RWL}
N 860 -260 860 -10 {lab=RWL}
N -330 -30 -400 -30 {lab=RBL}
N 890 30 940 30 {lab=VDD}
C {iopin.sym} -400 -30 0 1 {name=p1 lab=RBL}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=RWL}
C {iopin.sym} -60 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -400 200 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 1 {name=MPU1 W=0.42 L=0.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bitcell size, held off} -10 -95 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=MPD1 W=0.80 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bitcell size, fully on as in a read of 0} -10 95 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -300 -50 3 1 {name=MPG1 W=0.42 L=0.60 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bitcell size: same read current} -285 -140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 460 -100 0 0 {name=MPU2 W=0.42 L=0.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {dummy: bitcell load on Q} 570 -95 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MPD2 W=0.80 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {dummy: bitcell load on Q} 570 95 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 860 10 1 0 {name=MPG2 W=0.42 L=0.60 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {dummy: bitcell gate load on RWL} 875 -140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=CMIM W=1.65 L=1.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bitcell size: same Q node load} 170 45 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} -50 -30 0 0 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 30 0 1 {name=l2 sig_type=std_logic lab=VDD}
