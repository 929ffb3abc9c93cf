v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {predecoder.sch    static 2:4 NAND predecoder} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
N -180 -190 -180 -260 {lab=VDD}
N -180 -160 -100 -160 {lab=VDD}
N -100 -160 -100 -260 {lab=VDD}
N -180 170 -180 190 {lab=VSS}
N -180 190 -180 380 {lab=VSS}
N -180 140 -120 140 {lab=VSS}
N -120 140 -120 190 {lab=VSS}
N -120 190 -180 190 {lab=VSS}
N -220 -160 -240 -160 {lab=A0}
N -240 -160 -240 140 {lab=A0}
N -240 140 -240 240 {lab=A0}
N -240 140 -220 140 {lab=A0}
N -180 -130 -180 40 {lab=A0B}
N -180 40 -180 110 {lab=A0B}
N -180 40 -80 40 {lab=A0B}
N -80 40 -80 270 {lab=A0B}
N 220 -190 220 -260 {lab=VDD}
N 220 -160 300 -160 {lab=VDD}
N 300 -160 300 -260 {lab=VDD}
N 220 170 220 190 {lab=VSS}
N 220 190 220 380 {lab=VSS}
N 220 140 280 140 {lab=VSS}
N 280 140 280 190 {lab=VSS}
N 280 190 220 190 {lab=VSS}
N 180 -160 160 -160 {lab=A1}
N 160 -160 160 140 {lab=A1}
N 160 140 160 300 {lab=A1}
N 160 140 180 140 {lab=A1}
N 220 -130 220 40 {lab=A1B}
N 220 40 220 110 {lab=A1B}
N 220 40 320 40 {lab=A1B}
N 320 40 320 330 {lab=A1B}
N 820 -190 820 -260 {lab=VDD}
N 820 -160 900 -160 {lab=VDD}
N 900 -160 900 -260 {lab=VDD}
N 1020 -190 1020 -260 {lab=VDD}
N 1020 -160 1100 -160 {lab=VDD}
N 1100 -160 1100 -260 {lab=VDD}
N 1270 -190 1270 -260 {lab=VDD}
N 1270 -160 1350 -160 {lab=VDD}
N 1350 -160 1350 -260 {lab=VDD}
N 1020 40 1100 40 {lab=VSS}
N 1100 40 1100 140 {lab=VSS}
N 1020 140 1100 140 {lab=VSS}
N 1100 140 1100 200 {lab=VSS}
N 1020 170 1020 200 {lab=VSS}
N 1020 200 1100 200 {lab=VSS}
N 1100 200 1150 200 {lab=VSS}
N 1150 200 1270 200 {lab=VSS}
N 1270 200 1350 200 {lab=VSS}
N 1270 170 1270 200 {lab=VSS}
N 1270 140 1350 140 {lab=VSS}
N 1350 140 1350 200 {lab=VSS}
N 1150 200 1150 380 {lab=VSS}
N 760 270 760 40 {lab=A0B}
N 760 40 760 -160 {lab=A0B}
N 760 -160 780 -160 {lab=A0B}
N 760 40 980 40 {lab=A0B}
N 960 330 960 140 {lab=A1B}
N 960 140 960 -160 {lab=A1B}
N 960 -160 980 -160 {lab=A1B}
N 960 140 980 140 {lab=A1B}
N 820 -130 820 -80 {lab=P0B}
N 820 -80 920 -80 {lab=P0B}
N 920 -80 1020 -80 {lab=P0B}
N 1020 -80 1210 -80 {lab=P0B}
N 1020 -130 1020 -80 {lab=P0B}
N 1020 -80 1020 10 {lab=P0B}
N 1230 -160 1210 -160 {lab=P0B}
N 1210 -160 1210 -80 {lab=P0B}
N 1210 -80 1210 140 {lab=P0B}
N 1210 140 1230 140 {lab=P0B}
N 1020 70 1020 90 {lab=STACK0}
N 1020 90 1020 110 {lab=STACK0}
N 1270 -130 1270 -10 {lab=P0}
N 1270 -10 1270 110 {lab=P0}
N 1270 -10 1420 -10 {lab=P0}
N 1720 -190 1720 -260 {lab=VDD}
N 1720 -160 1800 -160 {lab=VDD}
N 1800 -160 1800 -260 {lab=VDD}
N 1920 -190 1920 -260 {lab=VDD}
N 1920 -160 2000 -160 {lab=VDD}
N 2000 -160 2000 -260 {lab=VDD}
N 2170 -190 2170 -260 {lab=VDD}
N 2170 -160 2250 -160 {lab=VDD}
N 2250 -160 2250 -260 {lab=VDD}
N 1920 40 2000 40 {lab=VSS}
N 2000 40 2000 140 {lab=VSS}
N 1920 140 2000 140 {lab=VSS}
N 2000 140 2000 200 {lab=VSS}
N 1920 170 1920 200 {lab=VSS}
N 1920 200 2000 200 {lab=VSS}
N 2000 200 2050 200 {lab=VSS}
N 2050 200 2170 200 {lab=VSS}
N 2170 200 2250 200 {lab=VSS}
N 2170 170 2170 200 {lab=VSS}
N 2170 140 2250 140 {lab=VSS}
N 2250 140 2250 200 {lab=VSS}
N 2050 200 2050 380 {lab=VSS}
N 1660 240 1660 40 {lab=A0}
N 1660 40 1660 -160 {lab=A0}
N 1660 -160 1680 -160 {lab=A0}
N 1660 40 1880 40 {lab=A0}
N 1860 330 1860 140 {lab=A1B}
N 1860 140 1860 -160 {lab=A1B}
N 1860 -160 1880 -160 {lab=A1B}
N 1860 140 1880 140 {lab=A1B}
N 1720 -130 1720 -80 {lab=P1B}
N 1720 -80 1820 -80 {lab=P1B}
N 1820 -80 1920 -80 {lab=P1B}
N 1920 -80 2110 -80 {lab=P1B}
N 1920 -130 1920 -80 {lab=P1B}
N 1920 -80 1920 10 {lab=P1B}
N 2130 -160 2110 -160 {lab=P1B}
N 2110 -160 2110 -80 {lab=P1B}
N 2110 -80 2110 140 {lab=P1B}
N 2110 140 2130 140 {lab=P1B}
N 1920 70 1920 90 {lab=STACK1}
N 1920 90 1920 110 {lab=STACK1}
N 2170 -130 2170 -10 {lab=P1}
N 2170 -10 2170 110 {lab=P1}
N 2170 -10 2320 -10 {lab=P1}
N 2620 -190 2620 -260 {lab=VDD}
N 2620 -160 2700 -160 {lab=VDD}
N 2700 -160 2700 -260 {lab=VDD}
N 2820 -190 2820 -260 {lab=VDD}
N 2820 -160 2900 -160 {lab=VDD}
N 2900 -160 2900 -260 {lab=VDD}
N 3070 -190 3070 -260 {lab=VDD}
N 3070 -160 3150 -160 {lab=VDD}
N 3150 -160 3150 -260 {lab=VDD}
N 2820 40 2900 40 {lab=VSS}
N 2900 40 2900 140 {lab=VSS}
N 2820 140 2900 140 {lab=VSS}
N 2900 140 2900 200 {lab=VSS}
N 2820 170 2820 200 {lab=VSS}
N 2820 200 2900 200 {lab=VSS}
N 2900 200 2950 200 {lab=VSS}
N 2950 200 3070 200 {lab=VSS}
N 3070 200 3150 200 {lab=VSS}
N 3070 170 3070 200 {lab=VSS}
N 3070 140 3150 140 {lab=VSS}
N 3150 140 3150 200 {lab=VSS}
N 2950 200 2950 380 {lab=VSS}
N 2560 270 2560 40 {lab=A0B}
N 2560 40 2560 -160 {lab=A0B}
N 2560 -160 2580 -160 {lab=A0B}
N 2560 40 2780 40 {lab=A0B}
N 2760 300 2760 140 {lab=A1}
N 2760 140 2760 -160 {lab=A1}
N 2760 -160 2780 -160 {lab=A1}
N 2760 140 2780 140 {lab=A1}
N 2620 -130 2620 -80 {lab=P2B}
N 2620 -80 2720 -80 {lab=P2B}
N 2720 -80 2820 -80 {lab=P2B}
N 2820 -80 3010 -80 {lab=P2B}
N 2820 -130 2820 -80 {lab=P2B}
N 2820 -80 2820 10 {lab=P2B}
N 3030 -160 3010 -160 {lab=P2B}
N 3010 -160 3010 -80 {lab=P2B}
N 3010 -80 3010 140 {lab=P2B}
N 3010 140 3030 140 {lab=P2B}
N 2820 70 2820 90 {lab=STACK2}
N 2820 90 2820 110 {lab=STACK2}
N 3070 -130 3070 -10 {lab=P2}
N 3070 -10 3070 110 {lab=P2}
N 3070 -10 3220 -10 {lab=P2}
N 3520 -190 3520 -260 {lab=VDD}
N 3520 -160 3600 -160 {lab=VDD}
N 3600 -160 3600 -260 {lab=VDD}
N 3720 -190 3720 -260 {lab=VDD}
N 3720 -160 3800 -160 {lab=VDD}
N 3800 -160 3800 -260 {lab=VDD}
N 3970 -190 3970 -260 {lab=VDD}
N 3970 -160 4050 -160 {lab=VDD}
N 4050 -160 4050 -260 {lab=VDD}
N 3720 40 3800 40 {lab=VSS}
N 3800 40 3800 140 {lab=VSS}
N 3720 140 3800 140 {lab=VSS}
N 3800 140 3800 200 {lab=VSS}
N 3720 170 3720 200 {lab=VSS}
N 3720 200 3800 200 {lab=VSS}
N 3800 200 3850 200 {lab=VSS}
N 3850 200 3970 200 {lab=VSS}
N 3970 200 4050 200 {lab=VSS}
N 3970 170 3970 200 {lab=VSS}
N 3970 140 4050 140 {lab=VSS}
N 4050 140 4050 200 {lab=VSS}
N 3850 200 3850 380 {lab=VSS}
N 3460 240 3460 40 {lab=A0}
N 3460 40 3460 -160 {lab=A0}
N 3460 -160 3480 -160 {lab=A0}
N 3460 40 3680 40 {lab=A0}
N 3660 300 3660 140 {lab=A1}
N 3660 140 3660 -160 {lab=A1}
N 3660 -160 3680 -160 {lab=A1}
N 3660 140 3680 140 {lab=A1}
N 3520 -130 3520 -80 {lab=P3B}
N 3520 -80 3620 -80 {lab=P3B}
N 3620 -80 3720 -80 {lab=P3B}
N 3720 -80 3910 -80 {lab=P3B}
N 3720 -130 3720 -80 {lab=P3B}
N 3720 -80 3720 10 {lab=P3B}
N 3930 -160 3910 -160 {lab=P3B}
N 3910 -160 3910 -80 {lab=P3B}
N 3910 -80 3910 140 {lab=P3B}
N 3910 140 3930 140 {lab=P3B}
N 3720 70 3720 90 {lab=STACK3}
N 3720 90 3720 110 {lab=STACK3}
N 3970 -130 3970 -10 {lab=P3}
N 3970 -10 3970 110 {lab=P3}
N 3970 -10 4120 -10 {lab=P3}
N -400 240 -240 240 {lab=A0}
N -240 240 1660 240 {lab=A0}
N 1660 240 3460 240 {lab=A0}
N -80 270 0 270 {lab=A0B}
N 0 270 760 270 {lab=A0B}
N 760 270 2560 270 {lab=A0B}
N -400 300 160 300 {lab=A1}
N 160 300 2760 300 {lab=A1}
N 2760 300 3660 300 {lab=A1}
N 320 330 400 330 {lab=A1B}
N 400 330 960 330 {lab=A1B}
N 960 330 1860 330 {lab=A1B}
N -400 -260 -180 -260 {lab=VDD}
N -180 -260 -100 -260 {lab=VDD}
N -100 -260 220 -260 {lab=VDD}
N 220 -260 300 -260 {lab=VDD}
N 300 -260 820 -260 {lab=VDD}
N 820 -260 900 -260 {lab=VDD}
N 900 -260 1020 -260 {lab=VDD}
N 1020 -260 1100 -260 {lab=VDD}
N 1100 -260 1270 -260 {lab=VDD}
N 1270 -260 1350 -260 {lab=VDD}
N 1350 -260 1720 -260 {lab=VDD}
N 1720 -260 1800 -260 {lab=VDD}
N 1800 -260 1920 -260 {lab=VDD}
N 1920 -260 2000 -260 {lab=VDD}
N 2000 -260 2170 -260 {lab=VDD}
N 2170 -260 2250 -260 {lab=VDD}
N 2250 -260 2620 -260 {lab=VDD}
N 2620 -260 2700 -260 {lab=VDD}
N 2700 -260 2820 -260 {lab=VDD}
N 2820 -260 2900 -260 {lab=VDD}
N 2900 -260 3070 -260 {lab=VDD}
N 3070 -260 3150 -260 {lab=VDD}
N 3150 -260 3520 -260 {lab=VDD}
N 3520 -260 3600 -260 {lab=VDD}
N 3600 -260 3720 -260 {lab=VDD}
N 3720 -260 3800 -260 {lab=VDD}
N 3800 -260 3970 -260 {lab=VDD}
N 3970 -260 4050 -260 {lab=VDD}
N -400 380 -180 380 {lab=VSS}
N -180 380 220 380 {lab=VSS}
N 220 380 1150 380 {lab=VSS}
N 1150 380 2050 380 {lab=VSS}
N 2050 380 2950 380 {lab=VSS}
N 2950 380 3850 380 {lab=VSS}
C {ipin.sym} -400 240 0 0 {name=p1 lab=A0}
C {ipin.sym} -400 300 0 0 {name=p2 lab=A1}
C {opin.sym} 1420 -10 0 0 {name=p3 lab=P0}
C {opin.sym} 2320 -10 0 0 {name=p4 lab=P1}
C {opin.sym} 3220 -10 0 0 {name=p5 lab=P2}
C {opin.sym} 4120 -10 0 0 {name=p6 lab=P3}
C {iopin.sym} -400 -260 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 380 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -160 0 0 {name=MPI0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two NAND inputs, sets the deselect edge} -170 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=MNI0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down of the complement, deselect edge} -70 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPI1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two NAND inputs, sets the deselect edge} 230 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MNI1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down of the complement, deselect edge} 330 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MPA0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 830 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=MPB0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 1030 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MNA0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 790 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MNB0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 790 180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -160 0 0 {name=MPO0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 1360 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1250 140 0 0 {name=MNO0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 1360 135 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -160 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 1730 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -160 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 1930 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1900 40 0 0 {name=MNA1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 1690 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1900 140 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 1690 180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -160 0 0 {name=MPO1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 2260 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2150 140 0 0 {name=MNO1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 2260 135 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -160 0 0 {name=MPA2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 2630 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -160 0 0 {name=MPB2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 2830 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2800 40 0 0 {name=MNA2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 2590 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=MNB2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 2590 180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -160 0 0 {name=MPO2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 3160 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3050 140 0 0 {name=MNO2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 3160 135 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -160 0 0 {name=MPA3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 3530 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -160 0 0 {name=MPB3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the line inverter} 3730 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3700 40 0 0 {name=MNA3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 3490 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3700 140 0 0 {name=MNB3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, twice minimum} 3490 180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3950 -160 0 0 {name=MPO3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 4060 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3950 140 0 0 {name=MNO3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four NAND3 inputs and 56 um of line} 4060 135 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 920 -80 0 0 {name=l1 sig_type=std_logic lab=P0B}
C {lab_wire.sym} 1020 90 0 1 {name=l2 sig_type=std_logic lab=STACK0}
C {lab_wire.sym} 1820 -80 0 0 {name=l3 sig_type=std_logic lab=P1B}
C {lab_wire.sym} 1920 90 0 1 {name=l4 sig_type=std_logic lab=STACK1}
C {lab_wire.sym} 2720 -80 0 0 {name=l5 sig_type=std_logic lab=P2B}
C {lab_wire.sym} 2820 90 0 1 {name=l6 sig_type=std_logic lab=STACK2}
C {lab_wire.sym} 3620 -80 0 0 {name=l7 sig_type=std_logic lab=P3B}
C {lab_wire.sym} 3720 90 0 1 {name=l8 sig_type=std_logic lab=STACK3}
C {lab_wire.sym} 0 270 0 1 {name=l9 sig_type=std_logic lab=A0B}
C {lab_wire.sym} 400 330 0 1 {name=l10 sig_type=std_logic lab=A1B}
