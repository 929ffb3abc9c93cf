v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {in_latch.sch    input latch on a shared two-phase gate} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
N -400 -260 1300 -260 {lab=VDD}
N -400 340 1300 340 {lab=VSS}
N 20 -190 20 -260 {lab=VDD}
N 20 -130 20 -90 {lab=PD}
N 20 -30 20 -10 {lab=X}
N 20 -10 20 10 {lab=X}
N 20 70 20 110 {lab=ND}
N 20 170 20 340 {lab=VSS}
N 20 -160 100 -160 {lab=VDD}
N 20 -60 100 -60 {lab=VDD}
N 100 -60 100 -160 {lab=VDD}
N 100 -160 100 -260 {lab=VDD}
N 20 40 100 40 {lab=VSS}
N 20 140 100 140 {lab=VSS}
N 100 40 100 140 {lab=VSS}
N 100 140 100 340 {lab=VSS}
N 420 -190 420 -260 {lab=VDD}
N 420 -130 420 -90 {lab=PF}
N 420 -30 420 -10 {lab=X}
N 420 -10 420 10 {lab=X}
N 420 70 420 110 {lab=NF}
N 420 170 420 340 {lab=VSS}
N 420 -160 500 -160 {lab=VDD}
N 420 -60 500 -60 {lab=VDD}
N 500 -60 500 -160 {lab=VDD}
N 500 -160 500 -260 {lab=VDD}
N 420 40 500 40 {lab=VSS}
N 420 140 500 140 {lab=VSS}
N 500 40 500 140 {lab=VSS}
N 500 140 500 340 {lab=VSS}
N 720 -90 720 -260 {lab=VDD}
N 720 70 720 340 {lab=VSS}
N 720 -60 800 -60 {lab=VDD}
N 800 -60 800 -260 {lab=VDD}
N 720 40 800 40 {lab=VSS}
N 800 40 800 340 {lab=VSS}
N 660 -60 680 -60 {lab=X}
N 660 40 680 40 {lab=X}
N 660 -60 660 -10 {lab=X}
N 660 -10 660 40 {lab=X}
C {lab_pin.sym} 660 -10 0 0 {name=lx700 sig_type=std_logic lab=X}
N 1020 -90 1020 -260 {lab=VDD}
N 1020 70 1020 340 {lab=VSS}
N 1020 -60 1100 -60 {lab=VDD}
N 1100 -60 1100 -260 {lab=VDD}
N 1020 40 1100 40 {lab=VSS}
N 1100 40 1100 340 {lab=VSS}
N 960 -60 980 -60 {lab=X}
N 960 40 980 40 {lab=X}
N 960 -60 960 -10 {lab=X}
N 960 -10 960 40 {lab=X}
C {lab_pin.sym} 960 -10 0 0 {name=lx1000 sig_type=std_logic lab=X}
N 720 -30 720 -10 {lab=Y}
N 720 -10 720 10 {lab=Y}
N 720 -10 760 -10 {lab=Y}
N 760 -10 880 -10 {lab=Y}
C {lab_pin.sym} 760 -10 0 1 {name=l1 sig_type=std_logic lab=Y}
N 1020 -30 1020 -10 {lab=Q}
N 1020 -10 1020 10 {lab=Q}
N 1020 -10 1300 -10 {lab=Q}
N 20 -10 250 -10 {lab=X}
N 250 -10 420 -10 {lab=X}
C {lab_pin.sym} 250 -10 0 0 {name=l10 sig_type=std_logic lab=X}
N -400 -10 -100 -10 {lab=D}
N -100 -10 -100 -160 {lab=D}
N -100 -160 -20 -160 {lab=D}
N -100 -10 -100 140 {lab=D}
N -100 140 -20 140 {lab=D}
C {lab_pin.sym} 380 -160 0 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 140 0 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 -60 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 40 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {ipin.sym} -400 -10 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=ENB}
C {opin.sym} 1300 -10 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 340 0 1 {name=p6 lab=VSS}
N -400 -110 -360 -110 {lab=EN}
C {lab_pin.sym} -360 -110 0 1 {name=l8 sig_type=std_logic lab=EN}
N -400 -210 -360 -210 {lab=ENB}
C {lab_pin.sym} -360 -210 0 1 {name=l9 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {input stage, minimum} 30 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {opens with EN high} 30 -55 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper, minimum} 430 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPH W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds with EN low} 430 -55 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MNH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MPY W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MNY W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MPQ W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as the kit latch output, for a column or predecoder input} 1030 -55 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MNQ W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 20 -110 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_wire.sym} 20 90 0 0 {name=l12 sig_type=std_logic lab=ND}
C {lab_wire.sym} 420 -110 0 0 {name=l13 sig_type=std_logic lab=PF}
C {lab_wire.sym} 420 90 0 0 {name=l14 sig_type=std_logic lab=NF}
C {capa.sym} 250 70 0 0 {name=C1 m=1 value=1.5f footprint=1206 device="estimated wire"}
N 250 40 250 -10 {lab=X}
N 250 100 250 340 {lab=VSS}
C {capa.sym} 880 70 0 0 {name=C2 m=1 value=1f footprint=1206 device="estimated wire"}
N 880 40 880 -10 {lab=Y}
N 880 100 880 340 {lab=VSS}
C {capa.sym} 1200 70 0 0 {name=C3 m=1 value=1f footprint=1206 device="estimated wire"}
N 1200 40 1200 -10 {lab=Q}
N 1200 100 1200 340 {lab=VSS}
T {estimated wire, as on the kit latch cell extracted} 260 200 0 0 0.2 0.2 {layer=8}
