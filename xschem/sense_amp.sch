v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {sense_amp.sch    latch sense amplifier with bitline isolation} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=SAE}
C {opin.sym} -300 120 0 0 {name=p4 lab=S}
C {opin.sym} -300 160 0 0 {name=p5 lab=SB}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MISOBL W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {wide, so the latch node follows a fast-falling bitline closely} 100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MISOBLB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MISOBL} 500 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 30 0 0 {name=l5 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNBL W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 um2 sets the offset, the short length the speed} 900 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNBLB W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MNBL} 1300 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1420 30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPBL W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off at first, then pulls the winning node up quickly} 1700 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 30 0 0 {name=l17 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPBLB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MPBL} 2100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2220 30 0 0 {name=l21 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2220 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MTAIL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {a wider tail resolves no faster and loads SAE more} 100 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MSBPRE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds SB high while SAE is low} 500 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 230 0 0 {name=l29 sig_type=std_logic lab=SB}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 620 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MSBKEEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeps SB high once NBLB has fallen} 900 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 230 0 0 {name=l33 sig_type=std_logic lab=SB}
C {lab_pin.sym} 980 200 0 0 {name=l34 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 1020 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MSBEN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {opens the SB path only while SAE is high, never in a write} 1300 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 170 0 0 {name=l37 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1380 200 0 0 {name=l38 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1420 230 0 0 {name=l39 sig_type=std_logic lab=SBSTACK}
C {lab_pin.sym} 1420 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSBPASS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {conducts only once NBLB exceeds NBL by a threshold, so S and SB never fall together} 1700 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 170 0 0 {name=l41 sig_type=std_logic lab=SBSTACK}
C {lab_pin.sym} 1780 200 0 0 {name=l42 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 1820 230 0 0 {name=l43 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1820 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MSPRE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MSBPRE} 2100 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2220 230 0 0 {name=l45 sig_type=std_logic lab=S}
C {lab_pin.sym} 2180 200 0 0 {name=l46 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2220 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MSKEEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to MSBKEEP} 100 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=S}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 220 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSEN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MSBEN} 500 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 620 370 0 0 {name=l53 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 400 0 0 {name=l54 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 620 430 0 0 {name=l55 sig_type=std_logic lab=SSTACK}
C {lab_pin.sym} 620 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MSPASS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MSBPASS} 900 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 370 0 0 {name=l57 sig_type=std_logic lab=SSTACK}
C {lab_pin.sym} 980 400 0 0 {name=l58 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1020 430 0 0 {name=l59 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
