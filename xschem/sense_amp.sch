v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {sense_amp.sch    latch sense amplifier with bitline isolation} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
N -300 -30 -300 -260 {lab=VDD}
N -330 -30 -400 -30 {lab=BL}
N -270 -30 240 -30 {lab=NBL}
N 240 -30 460 -30 {lab=NBL}
N 460 -30 600 -30 {lab=NBL}
N 600 -30 900 -30 {lab=NBL}
N -300 10 -300 400 {lab=SAE}
N 380 -190 380 -260 {lab=VDD}
N 380 -160 300 -160 {lab=VDD}
N 300 -160 300 -260 {lab=VDD}
N 180 -190 180 -260 {lab=VDD}
N 180 -160 100 -160 {lab=VDD}
N 100 -160 100 -260 {lab=VDD}
N 380 40 300 40 {lab=VSS}
N 300 40 300 140 {lab=VSS}
N 300 140 300 460 {lab=VSS}
N 380 140 300 140 {lab=VSS}
N 380 -130 380 -100 {lab=S}
N 380 -100 380 10 {lab=S}
N 180 -130 180 -100 {lab=S}
N 180 -100 380 -100 {lab=S}
N 180 -100 -400 -100 {lab=S}
N 380 70 380 90 {lab=SSTACK}
N 380 90 380 110 {lab=SSTACK}
N 420 -160 440 -160 {lab=SAE}
N 440 -160 440 40 {lab=SAE}
N 440 40 420 40 {lab=SAE}
N 440 40 440 400 {lab=SAE}
N 220 -160 240 -160 {lab=NBL}
N 240 -160 240 -30 {lab=NBL}
N 420 140 460 140 {lab=NBL}
N 460 140 460 -30 {lab=NBL}
N 380 170 380 220 {lab=NBLB}
N 380 220 960 220 {lab=NBLB}
N 960 220 960 100 {lab=NBLB}
N 900 -90 900 -260 {lab=VDD}
N 900 -60 820 -60 {lab=VDD}
N 820 -60 820 -260 {lab=VDD}
N 900 100 820 100 {lab=VSS}
N 820 100 820 460 {lab=VSS}
N 900 -30 900 10 {lab=NBL}
N 900 10 900 70 {lab=NBL}
N 940 -60 960 -60 {lab=NBLB}
N 960 -60 960 40 {lab=NBLB}
N 960 40 960 100 {lab=NBLB}
N 960 100 940 100 {lab=NBLB}
N 900 130 900 180 {lab=TAIL}
N 900 180 1160 180 {lab=TAIL}
N 2620 -30 2620 -260 {lab=VDD}
N 2650 -30 2720 -30 {lab=BLB}
N 2590 -30 2080 -30 {lab=NBLB}
N 2080 -30 1860 -30 {lab=NBLB}
N 1860 -30 1720 -30 {lab=NBLB}
N 1720 -30 1420 -30 {lab=NBLB}
N 2620 10 2620 400 {lab=SAE}
N 1940 -190 1940 -260 {lab=VDD}
N 1940 -160 2020 -160 {lab=VDD}
N 2020 -160 2020 -260 {lab=VDD}
N 2140 -190 2140 -260 {lab=VDD}
N 2140 -160 2220 -160 {lab=VDD}
N 2220 -160 2220 -260 {lab=VDD}
N 1940 40 2020 40 {lab=VSS}
N 2020 40 2020 140 {lab=VSS}
N 2020 140 2020 460 {lab=VSS}
N 1940 140 2020 140 {lab=VSS}
N 1940 -130 1940 -100 {lab=SB}
N 1940 -100 1940 10 {lab=SB}
N 2140 -130 2140 -100 {lab=SB}
N 2140 -100 1940 -100 {lab=SB}
N 2140 -100 2720 -100 {lab=SB}
N 1940 70 1940 90 {lab=SBSTACK}
N 1940 90 1940 110 {lab=SBSTACK}
N 1900 -160 1880 -160 {lab=SAE}
N 1880 -160 1880 40 {lab=SAE}
N 1880 40 1900 40 {lab=SAE}
N 1880 40 1880 400 {lab=SAE}
N 2100 -160 2080 -160 {lab=NBLB}
N 2080 -160 2080 -30 {lab=NBLB}
N 1900 140 1860 140 {lab=NBLB}
N 1860 140 1860 -30 {lab=NBLB}
N 1940 170 1940 230 {lab=NBL}
N 1940 230 1360 230 {lab=NBL}
N 1360 230 1360 100 {lab=NBL}
N 1420 -90 1420 -260 {lab=VDD}
N 1420 -60 1500 -60 {lab=VDD}
N 1500 -60 1500 -260 {lab=VDD}
N 1420 100 1500 100 {lab=VSS}
N 1500 100 1500 460 {lab=VSS}
N 1420 -30 1420 40 {lab=NBLB}
N 1420 40 1420 70 {lab=NBLB}
N 1380 -60 1360 -60 {lab=NBL}
N 1360 -60 1360 10 {lab=NBL}
N 1360 10 1360 100 {lab=NBL}
N 1360 100 1380 100 {lab=NBL}
N 1420 130 1420 180 {lab=TAIL}
N 1420 180 1160 180 {lab=TAIL}
N 900 10 1360 10 {lab=NBL}
N 1420 40 960 40 {lab=NBLB}
N 1160 180 1160 215 {lab=TAIL}
N 1160 215 1160 250 {lab=TAIL}
N 1120 280 1080 280 {lab=SAE}
N 1080 280 1080 400 {lab=SAE}
N 1160 310 1160 340 {lab=VSS}
N 1160 340 1160 460 {lab=VSS}
N 1160 280 1220 280 {lab=VSS}
N 1220 280 1220 340 {lab=VSS}
N 1220 340 1160 340 {lab=VSS}
N -400 -260 -300 -260 {lab=VDD}
N -300 -260 100 -260 {lab=VDD}
N 100 -260 180 -260 {lab=VDD}
N 180 -260 300 -260 {lab=VDD}
N 300 -260 380 -260 {lab=VDD}
N 380 -260 820 -260 {lab=VDD}
N 820 -260 900 -260 {lab=VDD}
N 900 -260 1420 -260 {lab=VDD}
N 1420 -260 1500 -260 {lab=VDD}
N 1500 -260 1940 -260 {lab=VDD}
N 1940 -260 2020 -260 {lab=VDD}
N 2020 -260 2140 -260 {lab=VDD}
N 2140 -260 2220 -260 {lab=VDD}
N 2220 -260 2620 -260 {lab=VDD}
N -400 460 300 460 {lab=VSS}
N 300 460 820 460 {lab=VSS}
N 820 460 1160 460 {lab=VSS}
N 1160 460 1500 460 {lab=VSS}
N 1500 460 2020 460 {lab=VSS}
N -400 400 -300 400 {lab=SAE}
N -300 400 440 400 {lab=SAE}
N 440 400 1080 400 {lab=SAE}
N 1080 400 1880 400 {lab=SAE}
N 1880 400 2620 400 {lab=SAE}
C {iopin.sym} -400 -30 0 1 {name=p1 lab=BL}
C {iopin.sym} 2720 -30 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 400 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -100 0 1 {name=p4 lab=S}
C {opin.sym} 2720 -100 0 0 {name=p5 lab=SB}
C {iopin.sym} -400 -260 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 460 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -10 3 0 {name=MISOBL W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {wide, so the latch node follows a fast-falling bitline closely} -285 15 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -10 1 1 {name=MISOBLB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MISOBL} 2605 15 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 1 {name=MNBL W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 um2 sets the offset, the short length the speed} 810 150 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNBLB W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MNBL} 1510 150 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 920 -60 0 1 {name=MPBL W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off at first, then pulls the winning node up quickly} 810 -120 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MPBLB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MPBL} 1510 -120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1140 280 0 0 {name=MTAIL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {a wider tail resolves no faster and loads SAE more} 1230 325 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -160 0 0 {name=MSBPRE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds SB high while SAE is low} 1870 -215 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -160 0 0 {name=MSBKEEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeps SB high once NBLB has fallen} 2230 -215 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1920 40 0 0 {name=MSBEN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {opens the SB path only while SAE is high, never in a write} 2030 35 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1920 140 0 0 {name=MSBPASS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {conducts only once NBLB exceeds NBL by a threshold, so S and SB never fall together} 2030 135 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 1 {name=MSPRE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MSBPRE} 450 -215 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 1 {name=MSKEEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MSBKEEP} 90 -215 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 1 {name=MSEN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MSBEN} 290 35 0 1 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 1 {name=MSPASS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MSBPASS} 290 135 0 1 0.2 0.2 {layer=8}
C {lab_wire.sym} 380 90 0 0 {name=l1 sig_type=std_logic lab=SSTACK}
C {lab_wire.sym} 1940 90 0 1 {name=l2 sig_type=std_logic lab=SBSTACK}
C {lab_wire.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=NBL}
C {lab_wire.sym} 1720 -30 0 1 {name=l4 sig_type=std_logic lab=NBLB}
C {lab_wire.sym} 1160 215 0 0 {name=l5 sig_type=std_logic lab=TAIL}
