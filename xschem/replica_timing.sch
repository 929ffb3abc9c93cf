v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -400 0 0 0.3 0.3 {}
T {replica_timing.sch    RBL detector, sense enable and wordline lead} -400 -370 0 0 0.3 0.3 {}
T {============================================================} -400 -340 0 0 0.3 0.3 {}
N -400 -260 20 -260 {lab=VDD}
N 20 -260 220 -260 {lab=VDD}
N -400 380 20 380 {lab=VSS}
N 20 380 220 380 {lab=VSS}
N 20 -170 20 -190 {lab=VDD}
N 20 -190 20 -260 {lab=VDD}
N 20 -140 80 -140 {lab=VDD}
N 80 -140 80 -190 {lab=VDD}
N 80 -190 20 -190 {lab=VDD}
N 20 90 20 110 {lab=VSS}
N 20 110 20 380 {lab=VSS}
N 20 60 80 60 {lab=VSS}
N 80 60 80 110 {lab=VSS}
N 80 110 20 110 {lab=VSS}
N 220 110 220 90 {lab=VDD}
N 220 90 220 -260 {lab=VDD}
N 220 140 280 140 {lab=VDD}
N 280 140 280 90 {lab=VDD}
N 280 90 220 90 {lab=VDD}
N 220 320 220 340 {lab=VSS}
N 220 340 220 380 {lab=VSS}
N 220 290 280 290 {lab=VSS}
N 280 290 280 340 {lab=VSS}
N 280 340 220 340 {lab=VSS}
N -400 -40 -240 -40 {lab=RWLEN}
N -160 -40 -100 -40 {lab=RWLENB}
N -100 -40 -40 -40 {lab=RWLENB}
N -20 -140 -40 -140 {lab=RWLENB}
N -40 -140 -40 -40 {lab=RWLENB}
N -40 -40 -40 60 {lab=RWLENB}
N -40 60 -20 60 {lab=RWLENB}
N 20 -110 20 -40 {lab=LDET}
N 20 -40 20 30 {lab=LDET}
N 20 -40 300 -40 {lab=LDET}
N 300 -40 360 -40 {lab=LDET}
N 440 -40 500 -40 {lab=LDONEB}
N 500 -40 560 -40 {lab=LDONEB}
N 640 -40 690 -40 {lab=LDONE}
N 690 -40 760 -40 {lab=LDONE}
N 840 -40 900 -40 {lab=LDONE2B}
N 900 -40 960 -40 {lab=LDONE2B}
N 1040 -40 1100 -40 {lab=LDONE2}
N 1260 -20 1300 -20 {lab=WLRDB}
N -400 210 160 210 {lab=RBL}
N 180 140 160 140 {lab=RBL}
N 160 140 160 210 {lab=RBL}
N 160 210 160 290 {lab=RBL}
N 160 290 180 290 {lab=RBL}
N 220 170 220 210 {lab=DET}
N 220 210 220 260 {lab=DET}
N 220 210 320 210 {lab=DET}
N 320 210 360 210 {lab=DET}
N 440 210 540 210 {lab=DONEB}
N 540 210 560 210 {lab=DONEB}
N 540 210 540 100 {lab=DONEB}
N 1100 0 1140 0 {lab=DONEB2}
N 720 160 720 60 {lab=DONE}
N 720 60 960 60 {lab=DONE}
N 1040 60 1100 60 {lab=DONEB2}
N 1100 60 1100 0 {lab=DONEB2}
N 540 100 1300 100 {lab=DONEB}
N 640 210 720 210 {lab=DONE}
N 720 160 720 210 {lab=DONE}
N 720 160 760 160 {lab=DONE}
N 770 210 790 210 {lab=DONES}
N 720 520 760 520 {lab=DONE}
N 840 520 960 520 {lab=SDB}
N 1040 520 1080 520 {lab=DONES}
N -400 440 760 440 {lab=ACT}
N 760 440 760 250 {lab=ACT}
N 760 250 790 250 {lab=ACT}
N 910 230 935 230 {lab=SAEB}
N 935 230 960 230 {lab=SAEB}
N 960 130 960 230 {lab=SAEB}
N 960 230 960 330 {lab=SAEB}
N 1120 130 1120 230 {lab=SAE}
N 1120 230 1120 330 {lab=SAE}
N 1120 230 1300 230 {lab=SAE}
N 960 130 1000 130 {lab=SAEB}
N 1080 130 1120 130 {lab=SAE}
N 960 230 1000 230 {lab=SAEB}
N 1080 230 1120 230 {lab=SAE}
N 960 330 1000 330 {lab=SAEB}
N 1080 330 1120 330 {lab=SAE}
C {ipin.sym} -400 210 0 0 {name=p1 lab=RBL}
C {ipin.sym} -400 -40 0 0 {name=p2 lab=RWLEN}
C {ipin.sym} -400 440 0 0 {name=p3 lab=ACT}
C {opin.sym} 1300 230 0 0 {name=p4 lab=SAE}
C {opin.sym} 1300 100 0 0 {name=p5 lab=DONEB}
C {opin.sym} 760 160 0 0 {name=p9 lab=DONE}
C {opin.sym} 1300 -20 0 0 {name=p6 lab=WLRDB}
C {iopin.sym} -400 -260 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 380 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MDETP W=2.52 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {trips above half the supply against the long MDETN, two fingers for matching} 310 145 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_2.sym} 400 210 0 0 {name=xdet1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 600 210 0 0 {name=xdet2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_8.sym} 850 230 0 0 {name=xsaen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {SAE falls with CLK} 810 290 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_16.sym} 1040 130 0 0 {name=xsae VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {three in parallel for about 270 fF of sense-amplifier gates and extracted wire} 940 365 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_4.sym} -200 -40 0 0 {name=xleadin VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {gives the copy a falling input like RBL, an inv_4 for a matched trip on the slow RWLEN edge} -260 0 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MLEADP W=1.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {half of MDETP, so its slower rise trims the lead (read testbench)} 110 -135 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_2.sym} 400 -40 0 0 {name=xlead1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {six stages set the lead against the detector delay. No inv_1 in either chain, for matching} 360 -110 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_2.sym} 600 -40 0 0 {name=xlead2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 800 -40 0 0 {name=xlead3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 1000 -40 0 0 {name=xlead4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 800 520 0 0 {name=xsd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 1000 520 0 0 {name=xsd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {holds SAE back until the wordlines can follow it} 760 560 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 770 210 0 1 {name=l12 sig_type=std_logic lab=DONES}
C {lab_wire.sym} 720 520 0 1 {name=l13 sig_type=std_logic lab=DONE}
C {lab_wire.sym} 900 520 0 1 {name=l14 sig_type=std_logic lab=SDB}
C {lab_wire.sym} 1080 520 0 0 {name=l15 sig_type=std_logic lab=DONES}
C {sky130_stdcells/inv_2.sym} 1000 60 0 0 {name=xoff1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {ends the data wordline just after SAE} 780 20 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_4.sym} 1200 -20 0 0 {name=xwlrd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/nfet_01v8.sym} 200 290 0 0 {name=MDETN W=0.84 L=0.50 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {long NMOS half: the trip level sets the split} 310 295 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MLEADN W=0.84 L=0.50 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {copy of MDETN} 110 65 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_16.sym} 1040 230 0 0 {name=xsae2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_16.sym} 1040 330 0 0 {name=xsae3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} -100 -40 0 1 {name=l1 sig_type=std_logic lab=RWLENB}
C {lab_wire.sym} 300 -40 0 0 {name=l2 sig_type=std_logic lab=LDET}
C {lab_wire.sym} 500 -40 0 1 {name=l3 sig_type=std_logic lab=LDONEB}
C {lab_wire.sym} 690 -40 0 1 {name=l4 sig_type=std_logic lab=LDONE}
C {lab_wire.sym} 900 -40 0 1 {name=l8 sig_type=std_logic lab=LDONE2B}
C {lab_wire.sym} 1090 -40 0 1 {name=l9 sig_type=std_logic lab=LDONE2}
C {lab_wire.sym} 1070 60 0 1 {name=l10 sig_type=std_logic lab=DONEB2}
C {lab_wire.sym} 320 210 0 0 {name=l5 sig_type=std_logic lab=DET}
C {lab_wire.sym} 720 210 0 1 {name=l6 sig_type=std_logic lab=DONE}
C {lab_wire.sym} 935 230 0 1 {name=l7 sig_type=std_logic lab=SAEB}
C {sky130_stdcells/inv_2.sym} 1000 -240 0 0 {name=xlead5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 1200 -240 0 0 {name=xlead6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 960 -240 0 0 {name=l20 sig_type=std_logic lab=LDONE2}
C {lab_wire.sym} 1040 -240 0 1 {name=l21 sig_type=std_logic lab=LDONE3B}
C {lab_wire.sym} 1160 -240 0 0 {name=l22 sig_type=std_logic lab=LDONE3B}
C {lab_wire.sym} 1240 -240 0 1 {name=l23 sig_type=std_logic lab=LDONE3}
C {lab_wire.sym} 1140 -40 0 0 {name=l24 sig_type=std_logic lab=LDONE3}
