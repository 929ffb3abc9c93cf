v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {precharge.sch    bitline precharge and equalizer} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
N -400 -260 -180 -260 {lab=VDD}
N -180 -260 -100 -260 {lab=VDD}
N -100 -260 20 -260 {lab=VDD}
N 20 -260 300 -260 {lab=VDD}
N 300 -260 380 -260 {lab=VDD}
N -180 -190 -180 -260 {lab=VDD}
N -180 -160 -100 -160 {lab=VDD}
N -100 -160 -100 -260 {lab=VDD}
N 380 -190 380 -260 {lab=VDD}
N 380 -160 300 -160 {lab=VDD}
N 300 -160 300 -260 {lab=VDD}
N 20 -20 20 -260 {lab=VDD}
N -180 -130 -180 -20 {lab=BL}
N -180 -20 -180 160 {lab=BL}
N -180 160 -400 160 {lab=BL}
N -10 -20 -180 -20 {lab=BL}
N 380 -130 380 -20 {lab=BLB}
N 380 -20 380 160 {lab=BLB}
N 380 160 600 160 {lab=BLB}
N 50 -20 380 -20 {lab=BLB}
N -400 80 -240 80 {lab=PCB}
N -240 80 20 80 {lab=PCB}
N 20 80 440 80 {lab=PCB}
N -220 -160 -240 -160 {lab=PCB}
N -240 -160 -240 80 {lab=PCB}
N 20 20 20 80 {lab=PCB}
N 420 -160 440 -160 {lab=PCB}
N 440 -160 440 80 {lab=PCB}
C {iopin.sym} -400 160 0 1 {name=p1 lab=BL}
C {iopin.sym} 600 160 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PCB}
C {iopin.sym} -400 -260 0 1 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -160 0 0 {name=MPBL W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores a written bitline within the CLK low phase at ss, -40 C, 1.5 V} -250 -125 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 1 {name=MPBLB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MPBL} 495 -125 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 20 0 1 1 {name=MEQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {shares charge after a write, small to keep C_BL down} 35 -60 0 0 0.2 0.2 {layer=8}
