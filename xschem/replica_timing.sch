v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -400 0 0 0.3 0.3 {}
T {replica_timing.sch    RBL detector, sense enable and wordline lead} -400 -370 0 0 0.3 0.3 {}
T {============================================================} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=RWLEN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ACT}
C {opin.sym} -300 120 0 0 {name=p4 lab=SAE}
C {opin.sym} -300 160 0 0 {name=p5 lab=DONEB}
C {opin.sym} -300 200 0 0 {name=p6 lab=WLRD}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MDETP W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {3:1 with MDETN, trips near half the supply} 100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=DET}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_stdcells/inv_1.sym} 1800 0 0 0 {name=xdet1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 0 0 0 {name=l15 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1840 0 0 0 {name=l16 sig_type=std_logic lab=DONEB}
C {sky130_stdcells/inv_2.sym} 2200 0 0 0 {name=xdet2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 0 0 0 {name=l17 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 2240 0 0 0 {name=l18 sig_type=std_logic lab=DONE}
C {sky130_stdcells/nand2_8.sym} 200 200 0 0 {name=xsaen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {SAE falls with CLK} 100 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 140 180 0 0 {name=l19 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 140 220 0 0 {name=l20 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 260 200 0 0 {name=l21 sig_type=std_logic lab=SAEB}
C {sky130_stdcells/inv_16.sym} 600 200 0 0 {name=xsae VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {three in parallel for about 270 fF of sense-amplifier gates and extracted wire} 500 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 560 200 0 0 {name=l22 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 640 200 0 0 {name=l23 sig_type=std_logic lab=SAE}
C {sky130_stdcells/inv_1.sym} 1000 200 0 0 {name=xleadin VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {gives the copy a falling input like RBL} 900 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 960 200 0 0 {name=l24 sig_type=std_logic lab=RWLEN}
C {lab_pin.sym} 1040 200 0 0 {name=l25 sig_type=std_logic lab=RWLENB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MLEADP W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of MDETP} 1300 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1420 230 0 0 {name=l26 sig_type=std_logic lab=LDET}
C {lab_pin.sym} 1380 200 0 0 {name=l27 sig_type=std_logic lab=RWLENB}
C {lab_pin.sym} 1420 170 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_stdcells/inv_1.sym} 200 400 0 0 {name=xlead1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {two stages set the lead against the detector delay (read testbench)} 100 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 160 400 0 0 {name=l38 sig_type=std_logic lab=LDET}
C {lab_pin.sym} 240 400 0 0 {name=l39 sig_type=std_logic lab=LDONEB}
C {sky130_stdcells/inv_1.sym} 600 400 0 0 {name=xlead2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 400 0 0 {name=l40 sig_type=std_logic lab=LDONEB}
C {lab_pin.sym} 640 400 0 0 {name=l41 sig_type=std_logic lab=LDONE}
C {sky130_stdcells/and2_1.sym} 1000 400 0 0 {name=xwlrd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {ends the data wordline with the detector} 900 460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 380 0 0 {name=l42 sig_type=std_logic lab=LDONE}
C {lab_pin.sym} 940 420 0 0 {name=l43 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1060 400 0 0 {name=l44 sig_type=std_logic lab=WLRD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MDETN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {detector inverter, NMOS half} 900 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 sig_type=std_logic lab=DET}
C {lab_pin.sym} 980 0 0 0 {name=l8 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1020 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MLEADN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {copy of MDETN} 1700 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 170 0 0 {name=l30 sig_type=std_logic lab=LDET}
C {lab_pin.sym} 1780 200 0 0 {name=l31 sig_type=std_logic lab=RWLENB}
C {lab_pin.sym} 1820 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_16.sym} 600 600 0 0 {name=xsae2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 600 0 0 {name=l45 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 640 600 0 0 {name=l46 sig_type=std_logic lab=SAE}
C {sky130_stdcells/inv_16.sym} 1000 600 0 0 {name=xsae3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 600 0 0 {name=l47 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1040 600 0 0 {name=l48 sig_type=std_logic lab=SAE}
