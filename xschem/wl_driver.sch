v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {wl_driver.sch    wordline NAND3 gate and driver} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
N -400 -260 -180 -260 {lab=VDD}
N -180 -260 -100 -260 {lab=VDD}
N -100 -260 120 -260 {lab=VDD}
N 120 -260 200 -260 {lab=VDD}
N 200 -260 420 -260 {lab=VDD}
N 420 -260 500 -260 {lab=VDD}
N 500 -260 870 -260 {lab=VDD}
N 870 -260 950 -260 {lab=VDD}
N -180 -190 -180 -260 {lab=VDD}
N -180 -160 -100 -160 {lab=VDD}
N -100 -160 -100 -260 {lab=VDD}
N 120 -190 120 -260 {lab=VDD}
N 120 -160 200 -160 {lab=VDD}
N 200 -160 200 -260 {lab=VDD}
N 420 -190 420 -260 {lab=VDD}
N 420 -160 500 -160 {lab=VDD}
N 500 -160 500 -260 {lab=VDD}
N 870 -190 870 -260 {lab=VDD}
N 870 -160 950 -160 {lab=VDD}
N 950 -160 950 -260 {lab=VDD}
N -400 340 420 340 {lab=VSS}
N 420 340 500 340 {lab=VSS}
N 500 340 870 340 {lab=VSS}
N 870 340 950 340 {lab=VSS}
N 420 270 420 340 {lab=VSS}
N 420 40 500 40 {lab=VSS}
N 500 40 500 140 {lab=VSS}
N 500 140 500 240 {lab=VSS}
N 500 240 500 340 {lab=VSS}
N 420 140 500 140 {lab=VSS}
N 420 240 500 240 {lab=VSS}
N 870 270 870 340 {lab=VSS}
N 870 240 950 240 {lab=VSS}
N 950 240 950 340 {lab=VSS}
N -400 40 -240 40 {lab=WLEN}
N -240 40 380 40 {lab=WLEN}
N -240 40 -240 -160 {lab=WLEN}
N -240 -160 -220 -160 {lab=WLEN}
N -400 140 60 140 {lab=PB}
N 60 140 380 140 {lab=PB}
N 60 140 60 -160 {lab=PB}
N 60 -160 80 -160 {lab=PB}
N -400 240 360 240 {lab=PA}
N 360 240 380 240 {lab=PA}
N 360 240 360 -160 {lab=PA}
N 360 -160 380 -160 {lab=PA}
N -180 -130 -180 -80 {lab=WLB}
N -180 -80 120 -80 {lab=WLB}
N 120 -80 420 -80 {lab=WLB}
N 420 -80 650 -80 {lab=WLB}
N 650 -80 810 -80 {lab=WLB}
N 120 -130 120 -80 {lab=WLB}
N 420 -130 420 -80 {lab=WLB}
N 420 -80 420 10 {lab=WLB}
N 830 -160 810 -160 {lab=WLB}
N 810 -160 810 -80 {lab=WLB}
N 810 -80 810 240 {lab=WLB}
N 810 240 830 240 {lab=WLB}
N 420 70 420 90 {lab=STACK1}
N 420 90 420 110 {lab=STACK1}
N 420 170 420 190 {lab=STACK2}
N 420 190 420 210 {lab=STACK2}
N 870 -130 870 40 {lab=WL}
N 870 40 870 210 {lab=WL}
N 870 40 1100 40 {lab=WL}
C {ipin.sym} -400 240 0 0 {name=p1 lab=PA}
C {ipin.sym} -400 140 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 40 0 0 {name=p3 lab=WLEN}
C {opin.sym} 1100 40 0 0 {name=p4 lab=WL}
C {iopin.sym} -400 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 340 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -160 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sets the wordline fall after WLEN} -170 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static in a read} 130 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static in a read} 430 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MN1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three-high stack, WLEN on top as the last input} 510 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MN2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three-high stack} 510 145 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MN3 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three-high stack} 510 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 850 -160 0 0 {name=MPD W=6 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {32 access gates and 64 um of wire, folded to the row pitch} 960 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 850 240 0 0 {name=MND W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MPD, folded} 960 245 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 650 -80 0 0 {name=l1 sig_type=std_logic lab=WLB}
C {lab_wire.sym} 420 90 0 0 {name=l2 sig_type=std_logic lab=STACK1}
C {lab_wire.sym} 420 190 0 0 {name=l3 sig_type=std_logic lab=STACK2}
