v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {write_driver.sch    cross-coupled bitline write driver} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
N -400 -260 -180 -260 {lab=VDD}
N -180 -260 -100 -260 {lab=VDD}
N -100 -260 320 -260 {lab=VDD}
N 320 -260 400 -260 {lab=VDD}
N 400 -260 800 -260 {lab=VDD}
N 800 -260 880 -260 {lab=VDD}
N -180 -190 -180 -260 {lab=VDD}
N -180 -160 -100 -160 {lab=VDD}
N -100 -160 -100 -260 {lab=VDD}
N 400 -190 400 -260 {lab=VDD}
N 400 -160 320 -160 {lab=VDD}
N 320 -160 320 -260 {lab=VDD}
N 800 -190 800 -260 {lab=VDD}
N 800 -160 880 -160 {lab=VDD}
N 880 -160 880 -260 {lab=VDD}
N -400 340 -180 340 {lab=VSS}
N -180 340 -100 340 {lab=VSS}
N -100 340 320 340 {lab=VSS}
N 320 340 400 340 {lab=VSS}
N 400 340 800 340 {lab=VSS}
N 800 340 880 340 {lab=VSS}
N -180 270 -180 340 {lab=VSS}
N -180 240 -100 240 {lab=VSS}
N -100 240 -100 340 {lab=VSS}
N 400 170 400 340 {lab=VSS}
N 400 40 320 40 {lab=VSS}
N 320 40 320 140 {lab=VSS}
N 320 140 320 340 {lab=VSS}
N 400 140 320 140 {lab=VSS}
N 800 170 800 340 {lab=VSS}
N 800 40 880 40 {lab=VSS}
N 880 40 880 140 {lab=VSS}
N 880 140 880 340 {lab=VSS}
N 800 140 880 140 {lab=VSS}
N -220 -160 -240 -160 {lab=D}
N -240 -160 -240 -40 {lab=D}
N -240 -40 -240 240 {lab=D}
N -240 240 -220 240 {lab=D}
N -400 -40 -240 -40 {lab=D}
N -240 -40 720 -40 {lab=D}
N 720 -40 720 140 {lab=D}
N 720 140 760 140 {lab=D}
N -180 -130 -180 200 {lab=DB}
N -180 200 -180 210 {lab=DB}
N -180 200 100 200 {lab=DB}
N 100 200 460 200 {lab=DB}
N 460 200 460 140 {lab=DB}
N 460 140 440 140 {lab=DB}
N 400 -130 400 -90 {lab=BL}
N 400 -90 400 10 {lab=BL}
N 800 -130 800 -110 {lab=BLB}
N 800 -110 800 10 {lab=BLB}
N 440 -160 460 -160 {lab=BLB}
N 460 -160 460 -110 {lab=BLB}
N 460 -110 800 -110 {lab=BLB}
N 800 -110 1100 -110 {lab=BLB}
N 760 -160 740 -160 {lab=BL}
N 740 -160 740 -90 {lab=BL}
N 740 -90 400 -90 {lab=BL}
N 740 -90 1100 -90 {lab=BL}
N 440 40 600 40 {lab=WDE}
N 600 40 760 40 {lab=WDE}
N 1100 0 600 0 {lab=WDE}
N 600 0 600 40 {lab=WDE}
N 400 70 400 90 {lab=STACKBL}
N 400 90 400 110 {lab=STACKBL}
N 800 70 800 90 {lab=STACKBLB}
N 800 90 800 110 {lab=STACKBLB}
C {iopin.sym} 1100 -90 0 0 {name=p1 lab=BL}
C {iopin.sym} 1100 -110 0 0 {name=p2 lab=BLB}
C {ipin.sym} 1100 0 0 1 {name=p3 lab=WDE}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=D}
C {iopin.sym} -400 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 340 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -160 0 1 {name=MHBL W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds BL high while BLB is written, off in reads} 300 -215 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 780 -160 0 0 {name=MHBLB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MHBL} 890 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 420 40 0 1 {name=MEBL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable next to the bitline, so C_BL does not depend on D} 300 0 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 420 140 0 1 {name=MDBL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {with MEBL, flips the cell well within 1 ns at fs, 105 C, 1.5 V} 300 100 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=MEBLB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MEBL} 890 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 780 140 0 0 {name=MDBLB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MDBL} 890 145 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} -200 -160 0 0 {name=MINVP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {data inverter, settles long before WDE rises} -170 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -200 240 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data inverter} -250 235 0 1 0.2 0.2 {layer=8}
C {lab_wire.sym} 100 200 0 0 {name=l1 sig_type=std_logic lab=DB}
C {lab_wire.sym} 400 90 0 0 {name=l2 sig_type=std_logic lab=STACKBL}
C {lab_wire.sym} 800 90 0 1 {name=l3 sig_type=std_logic lab=STACKBLB}
