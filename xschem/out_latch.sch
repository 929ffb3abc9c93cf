v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {out_latch.sch    sense output SR latch and Q driver} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
N -400 -260 -180 -260 {lab=VDD}
N -180 -260 -100 -260 {lab=VDD}
N -100 -260 0 -260 {lab=VDD}
N 0 -260 80 -260 {lab=VDD}
N 80 -260 520 -260 {lab=VDD}
N 520 -260 600 -260 {lab=VDD}
N 600 -260 700 -260 {lab=VDD}
N 700 -260 780 -260 {lab=VDD}
N 780 -260 1420 -260 {lab=VDD}
N 1420 -260 1500 -260 {lab=VDD}
N -180 -190 -180 -260 {lab=VDD}
N -180 -160 -100 -160 {lab=VDD}
N -100 -160 -100 -260 {lab=VDD}
N 80 -190 80 -260 {lab=VDD}
N 80 -160 0 -160 {lab=VDD}
N 0 -160 0 -260 {lab=VDD}
N 520 -190 520 -260 {lab=VDD}
N 520 -160 600 -160 {lab=VDD}
N 600 -160 600 -260 {lab=VDD}
N 780 -190 780 -260 {lab=VDD}
N 780 -160 700 -160 {lab=VDD}
N 700 -160 700 -260 {lab=VDD}
N 1420 -190 1420 -260 {lab=VDD}
N 1420 -160 1500 -160 {lab=VDD}
N 1500 -160 1500 -260 {lab=VDD}
N -400 340 0 340 {lab=VSS}
N 0 340 80 340 {lab=VSS}
N 80 340 160 340 {lab=VSS}
N 160 340 440 340 {lab=VSS}
N 440 340 520 340 {lab=VSS}
N 520 340 600 340 {lab=VSS}
N 600 340 1420 340 {lab=VSS}
N 1420 340 1500 340 {lab=VSS}
N 80 170 80 340 {lab=VSS}
N 80 40 0 40 {lab=VSS}
N 0 40 0 340 {lab=VSS}
N 80 140 160 140 {lab=VSS}
N 160 140 160 340 {lab=VSS}
N 520 170 520 340 {lab=VSS}
N 520 40 600 40 {lab=VSS}
N 600 40 600 340 {lab=VSS}
N 520 140 440 140 {lab=VSS}
N 440 140 440 340 {lab=VSS}
N 1420 270 1420 340 {lab=VSS}
N 1420 240 1500 240 {lab=VSS}
N 1500 240 1500 340 {lab=VSS}
N -400 140 -240 140 {lab=S}
N -240 140 40 140 {lab=S}
N -240 140 -240 -160 {lab=S}
N -240 -160 -220 -160 {lab=S}
N 1600 140 840 140 {lab=SB}
N 840 140 560 140 {lab=SB}
N 840 140 840 -160 {lab=SB}
N 840 -160 820 -160 {lab=SB}
N -180 -130 -180 -90 {lab=STATE}
N -180 -90 -60 -90 {lab=STATE}
N -60 -90 80 -90 {lab=STATE}
N 80 -130 80 -90 {lab=STATE}
N 80 -90 80 -60 {lab=STATE}
N 80 -60 80 10 {lab=STATE}
N 80 -60 460 -60 {lab=STATE}
N 480 -160 460 -160 {lab=STATE}
N 460 -160 460 -60 {lab=STATE}
N 460 -60 460 40 {lab=STATE}
N 460 40 480 40 {lab=STATE}
N 780 -130 780 -90 {lab=STATEB}
N 780 -90 520 -90 {lab=STATEB}
N 520 -130 520 -90 {lab=STATEB}
N 520 -90 520 -20 {lab=STATEB}
N 520 -20 520 10 {lab=STATEB}
N 520 -20 140 -20 {lab=STATEB}
N 120 -160 140 -160 {lab=STATEB}
N 140 -160 140 -20 {lab=STATEB}
N 140 -20 140 40 {lab=STATEB}
N 140 40 120 40 {lab=STATEB}
N 780 -90 1100 -90 {lab=STATEB}
N 1100 -90 1360 -90 {lab=STATEB}
N 1380 -160 1360 -160 {lab=STATEB}
N 1360 -160 1360 -90 {lab=STATEB}
N 1360 -90 1360 240 {lab=STATEB}
N 1360 240 1380 240 {lab=STATEB}
N 80 70 80 90 {lab=STACKS}
N 80 90 80 110 {lab=STACKS}
N 520 70 520 90 {lab=STACKR}
N 520 90 520 110 {lab=STACKR}
N 1420 -130 1420 40 {lab=Q}
N 1420 40 1420 210 {lab=Q}
N 1420 40 1600 40 {lab=Q}
C {ipin.sym} -400 140 0 0 {name=p1 lab=S}
C {ipin.sym} 1600 140 0 1 {name=p2 lab=SB}
C {opin.sym} 1600 40 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -260 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 340 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -160 0 0 {name=MPS W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {set edge, equal to MPR} -170 -115 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 1 {name=MPSF W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds STATE} 160 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 1 {name=MNSF W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, feedback on top} -10 35 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 60 140 0 0 {name=MNS W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack} 170 145 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 1 {name=MPR W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MPS, so S and SB load the sense amplifier alike} 860 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=MPRF W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the output inverter} 530 -115 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=MNRF W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, feedback on top} 610 35 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 540 140 0 1 {name=MNR W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MNS} 430 145 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=MPQ W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {20 fF and a buffer input} 1430 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MNQ W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {20 fF and a buffer input} 1430 180 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} -60 -90 0 0 {name=l1 sig_type=std_logic lab=STATE}
C {lab_wire.sym} 1100 -90 0 0 {name=l2 sig_type=std_logic lab=STATEB}
C {lab_wire.sym} 80 90 0 0 {name=l3 sig_type=std_logic lab=STACKS}
C {lab_wire.sym} 520 90 0 1 {name=l4 sig_type=std_logic lab=STACKR}
