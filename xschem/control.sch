v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -400 0 0 0.3 0.3 {}
T {control.sch    clock, input latches and access timing} -400 -370 0 0 0.3 0.3 {}
T {============================================================} -400 -340 0 0 0.3 0.3 {}
N -400 120 -240 120 {lab=CLK}
N -160 120 -100 120 {lab=CLKI}
N -100 120 -20 120 {lab=CLKI}
N -20 -260 -20 -80 {lab=CLKI}
N -20 -80 -20 70 {lab=CLKI}
N -20 70 -20 120 {lab=CLKI}
N -20 70 10 70 {lab=CLKI}
N -20 -80 60 -80 {lab=CLKI}
N -400 50 10 50 {lab=CEN}
N 140 -80 220 -80 {lab=CLKB}
N 220 -80 300 -80 {lab=CLKB}
N 300 -80 300 -40 {lab=CLKB}
N 300 -40 340 -40 {lab=CLKB}
N 190 50 250 50 {lab=CENL}
N 250 50 320 50 {lab=CENL}
N 320 50 320 0 {lab=CENL}
N 320 0 340 0 {lab=CENL}
N 460 -20 480 -20 {lab=ACT}
N 480 -140 480 -20 {lab=ACT}
N 480 -20 480 20 {lab=ACT}
N 480 20 540 20 {lab=ACT}
N 480 -140 640 -140 {lab=ACT}
N 600 -100 640 -100 {lab=WLDUM}
N 760 -120 840 -120 {lab=PCBB}
N 840 -120 910 -120 {lab=PCBB}
N 990 -120 1100 -120 {lab=PCB}
N 1100 -120 1100 -60 {lab=PCB}
N 1100 -60 1190 -60 {lab=PCB}
N 1100 -120 1100 -170 {lab=PCB}
N 1100 -170 1060 -170 {lab=PCB}
N -20 -260 1160 -260 {lab=CLKI}
N 1160 -260 1160 -100 {lab=CLKI}
N 1160 -100 1190 -100 {lab=CLKI}
N 1310 -80 1550 -80 {lab=LATCH}
N 1550 -80 1610 -80 {lab=LATCH}
N 1690 -80 1800 -80 {lab=LATCHN}
N 1550 -80 1550 -120 {lab=LATCH}
N 1550 -120 2200 -120 {lab=LATCH}
N 2200 -120 2200 640 {lab=LATCH}
N 1800 -80 1800 660 {lab=LATCHN}
N 660 310 710 310 {lab=WEN}
N 680 660 680 330 {lab=LATCHN}
N 680 330 710 330 {lab=LATCHN}
N 890 310 950 310 {lab=WENL}
N 950 310 950 220 {lab=WENL}
N 950 310 950 480 {lab=WENL}
N 950 480 1140 480 {lab=WENL}
N 1100 520 1140 520 {lab=ACT}
N 1260 500 1270 500 {lab=RWLX}
N 1270 500 1270 460 {lab=RWLX}
N 1270 460 1290 460 {lab=RWLX}
N 1350 240 1390 240 {lab=WRB}
N 1220 280 1390 280 {lab=WLRDB}
N 1220 420 1290 420 {lab=DONE}
N 1390 120 1500 120 {lab=WDE}
N 1510 260 1560 260 {lab=WLEN}
N 1410 440 1500 440 {lab=RWLEN}
N 300 660 680 660 {lab=LATCHN}
N 680 660 800 660 {lab=LATCHN}
N 800 660 1300 660 {lab=LATCHN}
N 1300 660 1800 660 {lab=LATCHN}
N 370 750 410 750 {lab=A0}
N 300 770 410 770 {lab=LATCHN}
N 590 750 630 750 {lab=AL0}
N 370 850 410 850 {lab=A1}
N 300 870 410 870 {lab=LATCHN}
N 590 850 630 850 {lab=AL1}
N 370 950 410 950 {lab=A2}
N 300 970 410 970 {lab=LATCHN}
N 590 950 630 950 {lab=AL2}
N 370 1050 410 1050 {lab=A3}
N 300 1070 410 1070 {lab=LATCHN}
N 590 1050 630 1050 {lab=AL3}
N 370 1150 410 1150 {lab=D0}
N 300 1170 410 1170 {lab=LATCHN}
N 590 1150 630 1150 {lab=DL0}
N 300 660 300 770 {lab=LATCHN}
N 300 770 300 870 {lab=LATCHN}
N 300 870 300 970 {lab=LATCHN}
N 300 970 300 1070 {lab=LATCHN}
N 300 1070 300 1170 {lab=LATCHN}
N 870 750 910 750 {lab=D1}
N 800 770 910 770 {lab=LATCHN}
N 1090 750 1130 750 {lab=DL1}
N 870 850 910 850 {lab=D2}
N 800 870 910 870 {lab=LATCHN}
N 1090 850 1130 850 {lab=DL2}
N 870 950 910 950 {lab=D3}
N 800 970 910 970 {lab=LATCHN}
N 1090 950 1130 950 {lab=DL3}
N 870 1050 910 1050 {lab=D4}
N 800 1070 910 1070 {lab=LATCHN}
N 1090 1050 1130 1050 {lab=DL4}
N 870 1150 910 1150 {lab=D5}
N 800 1170 910 1170 {lab=LATCHN}
N 1090 1150 1130 1150 {lab=DL5}
N 800 660 800 770 {lab=LATCHN}
N 800 770 800 870 {lab=LATCHN}
N 800 870 800 970 {lab=LATCHN}
N 800 970 800 1070 {lab=LATCHN}
N 800 1070 800 1170 {lab=LATCHN}
N 1370 750 1410 750 {lab=D6}
N 1300 770 1410 770 {lab=LATCHN}
N 1590 750 1630 750 {lab=DL6}
N 1370 850 1410 850 {lab=D7}
N 1300 870 1410 870 {lab=LATCHN}
N 1590 850 1630 850 {lab=DL7}
N 1370 950 1410 950 {lab=D8}
N 1300 970 1410 970 {lab=LATCHN}
N 1590 950 1630 950 {lab=DL8}
N 1370 1050 1410 1050 {lab=D9}
N 1300 1070 1410 1070 {lab=LATCHN}
N 1590 1050 1630 1050 {lab=DL9}
N 1370 1150 1410 1150 {lab=D10}
N 1300 1170 1410 1170 {lab=LATCHN}
N 1590 1150 1630 1150 {lab=DL10}
N 1300 660 1300 770 {lab=LATCHN}
N 1300 770 1300 870 {lab=LATCHN}
N 1300 870 1300 970 {lab=LATCHN}
N 1300 970 1300 1070 {lab=LATCHN}
N 1300 1070 1300 1170 {lab=LATCHN}
N 1870 750 1910 750 {lab=D11}
N 1800 770 1910 770 {lab=LATCHN}
N 2090 750 2130 750 {lab=DL11}
N 1870 850 1910 850 {lab=D12}
N 1800 870 1910 870 {lab=LATCHN}
N 2090 850 2130 850 {lab=DL12}
N 1870 950 1910 950 {lab=D13}
N 1800 970 1910 970 {lab=LATCHN}
N 2090 950 2130 950 {lab=DL13}
N 1870 1050 1910 1050 {lab=D14}
N 1800 1070 1910 1070 {lab=LATCHN}
N 2090 1050 2130 1050 {lab=DL14}
N 1870 1150 1910 1150 {lab=D15}
N 1800 1170 1910 1170 {lab=LATCHN}
N 2090 1150 2130 1150 {lab=DL15}
N 1800 660 1800 770 {lab=LATCHN}
N 1800 770 1800 870 {lab=LATCHN}
N 1800 870 1800 970 {lab=LATCHN}
N 1800 970 1800 1070 {lab=LATCHN}
N 1800 1070 1800 1170 {lab=LATCHN}
C {ipin.sym} -400 120 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 50 0 0 {name=p2 lab=CEN}
C {ipin.sym} 660 310 0 0 {name=p3 lab=WEN}
C {ipin.sym} 370 750 0 0 {name=p4 lab=A0}
C {ipin.sym} 370 850 0 0 {name=p5 lab=A1}
C {ipin.sym} 370 950 0 0 {name=p6 lab=A2}
C {ipin.sym} 370 1050 0 0 {name=p7 lab=A3}
C {ipin.sym} 370 1150 0 0 {name=p8 lab=D0}
C {ipin.sym} 870 750 0 0 {name=p9 lab=D1}
C {ipin.sym} 870 850 0 0 {name=p10 lab=D2}
C {ipin.sym} 870 950 0 0 {name=p11 lab=D3}
C {ipin.sym} 870 1050 0 0 {name=p12 lab=D4}
C {ipin.sym} 870 1150 0 0 {name=p13 lab=D5}
C {ipin.sym} 1370 750 0 0 {name=p14 lab=D6}
C {ipin.sym} 1370 850 0 0 {name=p15 lab=D7}
C {ipin.sym} 1370 950 0 0 {name=p16 lab=D8}
C {ipin.sym} 1370 1050 0 0 {name=p17 lab=D9}
C {ipin.sym} 1370 1150 0 0 {name=p18 lab=D10}
C {ipin.sym} 1870 750 0 0 {name=p19 lab=D11}
C {ipin.sym} 1870 850 0 0 {name=p20 lab=D12}
C {ipin.sym} 1870 950 0 0 {name=p21 lab=D13}
C {ipin.sym} 1870 1050 0 0 {name=p22 lab=D14}
C {ipin.sym} 1870 1150 0 0 {name=p23 lab=D15}
C {ipin.sym} 600 -100 0 0 {name=p24 lab=WLDUM}
C {ipin.sym} 1220 420 0 0 {name=p25 lab=DONE}
C {ipin.sym} 1220 280 0 0 {name=p26 lab=WLRDB}
C {opin.sym} 630 750 0 0 {name=p27 lab=AL0}
C {opin.sym} 630 850 0 0 {name=p28 lab=AL1}
C {opin.sym} 630 950 0 0 {name=p29 lab=AL2}
C {opin.sym} 630 1050 0 0 {name=p30 lab=AL3}
C {opin.sym} 630 1150 0 0 {name=p31 lab=DL0}
C {opin.sym} 1130 750 0 0 {name=p32 lab=DL1}
C {opin.sym} 1130 850 0 0 {name=p33 lab=DL2}
C {opin.sym} 1130 950 0 0 {name=p34 lab=DL3}
C {opin.sym} 1130 1050 0 0 {name=p35 lab=DL4}
C {opin.sym} 1130 1150 0 0 {name=p36 lab=DL5}
C {opin.sym} 1630 750 0 0 {name=p37 lab=DL6}
C {opin.sym} 1630 850 0 0 {name=p38 lab=DL7}
C {opin.sym} 1630 950 0 0 {name=p39 lab=DL8}
C {opin.sym} 1630 1050 0 0 {name=p40 lab=DL9}
C {opin.sym} 1630 1150 0 0 {name=p41 lab=DL10}
C {opin.sym} 2130 750 0 0 {name=p42 lab=DL11}
C {opin.sym} 2130 850 0 0 {name=p43 lab=DL12}
C {opin.sym} 2130 950 0 0 {name=p44 lab=DL13}
C {opin.sym} 2130 1050 0 0 {name=p45 lab=DL14}
C {opin.sym} 2130 1150 0 0 {name=p46 lab=DL15}
C {opin.sym} 1060 -170 0 1 {name=p47 lab=PCB}
C {opin.sym} 540 20 0 0 {name=p48 lab=ACT}
C {opin.sym} 1560 260 0 0 {name=p49 lab=WLEN}
C {opin.sym} 1500 440 0 0 {name=p50 lab=RWLEN}
C {opin.sym} 1500 120 0 0 {name=p51 lab=WDE}
C {iopin.sym} -400 720 0 1 {name=p52 lab=VDD}
C {iopin.sym} -400 760 0 1 {name=p53 lab=VSS}
C {sky130_stdcells/clkbuf_1.sym} -200 120 0 0 {name=xclk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {clock buffer, light load} -260 160 0 0 0.2 0.2 {layer=8}
C {in_latch.sym} 100 60 0 0 {name=xcen}
T {CEN held from the rising edge} 20 100 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_2.sym} 100 -80 0 0 {name=xclkb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_4.sym} 400 -20 0 0 {name=xact VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {ACT drives five gates, SAE enable among them} 340 40 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_4.sym} 700 -120 0 0 {name=xpcbor VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {precharge waits for the dummy wordline} 620 -200 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_8.sym} 950 -120 0 0 {name=xpcb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {16 precharge stages, RBL precharge and wire} 890 -80 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_2.sym} 1250 -80 0 0 {name=xlatch VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {LATCH closes on CLK for a short hold, opens on PCB} 1190 -20 0 0 0.2 0.2 {layer=8}
C {in_latch.sym} 800 320 0 0 {name=xwen}
T {opens only once CLK is low and the wordlines are low} 720 360 0 0 0.2 0.2 {layer=8}
C {in_latch.sym} 500 760 0 0 {name=xa0}
C {in_latch.sym} 500 860 0 0 {name=xa1}
C {in_latch.sym} 500 960 0 0 {name=xa2}
C {in_latch.sym} 500 1060 0 0 {name=xa3}
C {in_latch.sym} 500 1160 0 0 {name=xd0}
C {in_latch.sym} 1000 760 0 0 {name=xd1}
C {in_latch.sym} 1000 860 0 0 {name=xd2}
C {in_latch.sym} 1000 960 0 0 {name=xd3}
C {in_latch.sym} 1000 1060 0 0 {name=xd4}
C {in_latch.sym} 1000 1160 0 0 {name=xd5}
C {in_latch.sym} 1500 760 0 0 {name=xd6}
C {in_latch.sym} 1500 860 0 0 {name=xd7}
C {in_latch.sym} 1500 960 0 0 {name=xd8}
C {in_latch.sym} 1500 1060 0 0 {name=xd9}
C {in_latch.sym} 1500 1160 0 0 {name=xd10}
C {in_latch.sym} 2000 760 0 0 {name=xd11}
C {in_latch.sym} 2000 860 0 0 {name=xd12}
C {in_latch.sym} 2000 960 0 0 {name=xd13}
C {in_latch.sym} 2000 1060 0 0 {name=xd14}
C {in_latch.sym} 2000 1160 0 0 {name=xd15}
C {sky130_stdcells/inv_4.sym} 1350 120 0 0 {name=xwde VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {16 write drivers and wire} 1300 70 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_2.sym} 1200 500 0 0 {name=xrwlx VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_4.sym} 1350 440 0 0 {name=xrwl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {five replica segment drivers and the lead copy} 1290 520 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_4.sym} 1290 240 0 0 {name=xwrb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_8.sym} 1450 260 0 0 {name=xwlen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {17 wordline drivers and wire} 1300 310 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} -100 120 0 0 {name=l1 sig_type=std_logic lab=CLKI}
C {lab_wire.sym} 220 -80 0 0 {name=l2 sig_type=std_logic lab=CLKB}
C {lab_wire.sym} 250 50 0 0 {name=l3 sig_type=std_logic lab=CENL}
C {lab_wire.sym} 840 -120 0 0 {name=l4 sig_type=std_logic lab=PCBB}
C {lab_wire.sym} 1760 -80 0 0 {name=l5 sig_type=std_logic lab=LATCHN}
C {lab_wire.sym} 950 220 0 1 {name=l7 sig_type=std_logic lab=WENL}
C {lab_wire.sym} 1270 480 0 0 {name=l11 sig_type=std_logic lab=RWLX}
C {lab_wire.sym} 1100 520 0 0 {name=l10 sig_type=std_logic lab=ACT}
C {lab_wire.sym} 1370 240 0 0 {name=l9 sig_type=std_logic lab=WRB}
C {sky130_stdcells/inv_2.sym} 1650 -80 0 0 {name=xlatchn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 1450 -80 0 0 {name=l12 sig_type=std_logic lab=LATCH}
N 2200 640 1820 640 {lab=LATCH}
N 1820 640 1320 640 {lab=LATCH}
N 1320 640 820 640 {lab=LATCH}
N 820 640 320 640 {lab=LATCH}
N 320 640 320 790 {lab=LATCH}
N 320 790 320 890 {lab=LATCH}
N 320 890 320 990 {lab=LATCH}
N 320 990 320 1090 {lab=LATCH}
N 320 1090 320 1190 {lab=LATCH}
N 320 790 410 790 {lab=LATCH}
N 320 890 410 890 {lab=LATCH}
N 320 990 410 990 {lab=LATCH}
N 320 1090 410 1090 {lab=LATCH}
N 320 1190 410 1190 {lab=LATCH}
N 820 640 820 790 {lab=LATCH}
N 820 790 820 890 {lab=LATCH}
N 820 890 820 990 {lab=LATCH}
N 820 990 820 1090 {lab=LATCH}
N 820 1090 820 1190 {lab=LATCH}
N 820 790 910 790 {lab=LATCH}
N 820 890 910 890 {lab=LATCH}
N 820 990 910 990 {lab=LATCH}
N 820 1090 910 1090 {lab=LATCH}
N 820 1190 910 1190 {lab=LATCH}
N 1320 640 1320 790 {lab=LATCH}
N 1320 790 1320 890 {lab=LATCH}
N 1320 890 1320 990 {lab=LATCH}
N 1320 990 1320 1090 {lab=LATCH}
N 1320 1090 1320 1190 {lab=LATCH}
N 1320 790 1410 790 {lab=LATCH}
N 1320 890 1410 890 {lab=LATCH}
N 1320 990 1410 990 {lab=LATCH}
N 1320 1090 1410 1090 {lab=LATCH}
N 1320 1190 1410 1190 {lab=LATCH}
N 1820 640 1820 790 {lab=LATCH}
N 1820 790 1820 890 {lab=LATCH}
N 1820 890 1820 990 {lab=LATCH}
N 1820 990 1820 1090 {lab=LATCH}
N 1820 1090 1820 1190 {lab=LATCH}
N 1820 790 1910 790 {lab=LATCH}
N 1820 890 1910 890 {lab=LATCH}
N 1820 990 1910 990 {lab=LATCH}
N 1820 1090 1910 1090 {lab=LATCH}
N 1820 1190 1910 1190 {lab=LATCH}
C {lab_pin.sym} 10 110 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 190 110 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10 90 0 0 {name=l22 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 710 370 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 890 370 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 350 0 0 {name=l25 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 410 810 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 810 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 910 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 910 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 1010 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 1010 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 1110 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 1110 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 1210 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 1210 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 810 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 810 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 910 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 910 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 1010 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 1010 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 1110 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 1110 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 1210 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 1210 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 810 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1590 810 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 910 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1590 910 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 1010 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1590 1010 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 1110 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1590 1110 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 1210 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1590 1210 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1910 810 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2090 810 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1910 910 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2090 910 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1910 1010 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2090 1010 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1910 1110 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2090 1110 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1910 1210 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2090 1210 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 1350 240 1390 240 {lab=WRB}
C {lab_pin.sym} 1230 220 0 0 {name=l66 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 1230 260 0 0 {name=l67 sig_type=std_logic lab=WENB}
C {sky130_stdcells/inv_1.sym} 1060 380 0 0 {name=xwenb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020 380 0 0 {name=l68 sig_type=std_logic lab=WENL}
C {lab_pin.sym} 1100 380 0 1 {name=l69 sig_type=std_logic lab=WENB}
T {a write ends one gate after ACT falls} 1200 170 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2300 90 0 0 {name=C1 m=1 value=10f footprint=1206 device="estimated wire"}
N 2200 60 2300 60 {lab=LATCH}
N 2300 120 2300 160 {lab=VSS}
C {lab_pin.sym} 2300 160 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 1900 90 0 0 {name=C2 m=1 value=10f footprint=1206 device="estimated wire"}
N 1800 60 1900 60 {lab=LATCHN}
N 1900 120 1900 160 {lab=VSS}
C {lab_pin.sym} 1900 160 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {estimated wire, 22 latches on about 100 um of metal} 1900 190 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1310 120 0 0 {name=l80 sig_type=std_logic lab=WRB}
