v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -400 0 0 0.3 0.3 {}
T {control.sch    clock, input latches and access timing} -400 -370 0 0 0.3 0.3 {}
T {============================================================} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 40 0 0 {name=p2 lab=CEN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=WEN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=A0}
C {ipin.sym} -300 160 0 0 {name=p5 lab=A1}
C {ipin.sym} -300 200 0 0 {name=p6 lab=A2}
C {ipin.sym} -300 240 0 0 {name=p7 lab=A3}
C {ipin.sym} -300 280 0 0 {name=p8 lab=D0}
C {ipin.sym} -300 320 0 0 {name=p9 lab=D1}
C {ipin.sym} -300 360 0 0 {name=p10 lab=D2}
C {ipin.sym} -300 400 0 0 {name=p11 lab=D3}
C {ipin.sym} -300 440 0 0 {name=p12 lab=D4}
C {ipin.sym} -300 480 0 0 {name=p13 lab=D5}
C {ipin.sym} -300 520 0 0 {name=p14 lab=D6}
C {ipin.sym} -300 560 0 0 {name=p15 lab=D7}
C {ipin.sym} -300 600 0 0 {name=p16 lab=D8}
C {ipin.sym} -300 640 0 0 {name=p17 lab=D9}
C {ipin.sym} -300 680 0 0 {name=p18 lab=D10}
C {ipin.sym} -300 720 0 0 {name=p19 lab=D11}
C {ipin.sym} -300 760 0 0 {name=p20 lab=D12}
C {ipin.sym} -300 800 0 0 {name=p21 lab=D13}
C {ipin.sym} -300 840 0 0 {name=p22 lab=D14}
C {ipin.sym} -300 880 0 0 {name=p23 lab=D15}
C {ipin.sym} -300 920 0 0 {name=p24 lab=WLDUM}
C {ipin.sym} -300 960 0 0 {name=p25 lab=DONEB}
C {ipin.sym} -300 1000 0 0 {name=p26 lab=WLRD}
C {opin.sym} -300 1040 0 0 {name=p27 lab=AL0}
C {opin.sym} -300 1080 0 0 {name=p28 lab=AL1}
C {opin.sym} -300 1120 0 0 {name=p29 lab=AL2}
C {opin.sym} -300 1160 0 0 {name=p30 lab=AL3}
C {opin.sym} -300 1200 0 0 {name=p31 lab=DL0}
C {opin.sym} -300 1240 0 0 {name=p32 lab=DL1}
C {opin.sym} -300 1280 0 0 {name=p33 lab=DL2}
C {opin.sym} -300 1320 0 0 {name=p34 lab=DL3}
C {opin.sym} -300 1360 0 0 {name=p35 lab=DL4}
C {opin.sym} -300 1400 0 0 {name=p36 lab=DL5}
C {opin.sym} -300 1440 0 0 {name=p37 lab=DL6}
C {opin.sym} -300 1480 0 0 {name=p38 lab=DL7}
C {opin.sym} -300 1520 0 0 {name=p39 lab=DL8}
C {opin.sym} -300 1560 0 0 {name=p40 lab=DL9}
C {opin.sym} -300 1600 0 0 {name=p41 lab=DL10}
C {opin.sym} -300 1640 0 0 {name=p42 lab=DL11}
C {opin.sym} -300 1680 0 0 {name=p43 lab=DL12}
C {opin.sym} -300 1720 0 0 {name=p44 lab=DL13}
C {opin.sym} -300 1760 0 0 {name=p45 lab=DL14}
C {opin.sym} -300 1800 0 0 {name=p46 lab=DL15}
C {opin.sym} -300 1840 0 0 {name=p47 lab=PCB}
C {opin.sym} -300 1880 0 0 {name=p48 lab=ACT}
C {opin.sym} -300 1920 0 0 {name=p49 lab=WLEN}
C {opin.sym} -300 1960 0 0 {name=p50 lab=RWLEN}
C {opin.sym} -300 2000 0 0 {name=p51 lab=WDE}
C {iopin.sym} -300 2040 0 0 {name=p52 lab=VDD}
C {iopin.sym} -300 2080 0 0 {name=p53 lab=VSS}
C {sky130_stdcells/clkbuf_1.sym} 200 0 0 0 {name=xclk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {clock buffer, light load} 100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=CLKI}
C {sky130_stdcells/dlxtn_1.sym} 600 0 0 0 {name=xcen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {CEN held from the rising edge} 500 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 510 -10 0 0 {name=l3 sig_type=std_logic lab=CEN}
C {lab_pin.sym} 510 10 0 0 {name=l4 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 690 -10 0 0 {name=l5 sig_type=std_logic lab=CENL}
C {sky130_stdcells/inv_1.sym} 1000 0 0 0 {name=xclkb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 0 0 0 {name=l6 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 1040 0 0 0 {name=l7 sig_type=std_logic lab=CLKB}
C {sky130_stdcells/nor2_2.sym} 1400 0 0 0 {name=xact VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {ACT fans out to five gates} 1300 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1340 -20 0 0 {name=l8 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1340 20 0 0 {name=l9 sig_type=std_logic lab=CENL}
C {lab_pin.sym} 1460 0 0 0 {name=l10 sig_type=std_logic lab=ACT}
C {sky130_stdcells/or2_1.sym} 1800 0 0 0 {name=xpcbor VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {precharge waits for the dummy wordline} 1700 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1740 -20 0 0 {name=l11 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 1740 20 0 0 {name=l12 sig_type=std_logic lab=WLDUM}
C {lab_pin.sym} 1860 0 0 0 {name=l13 sig_type=std_logic lab=PCBI}
C {sky130_stdcells/buf_8.sym} 2200 0 0 0 {name=xpcb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {16 precharge stages, RBL precharge and wire} 2100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2160 0 0 0 {name=l14 sig_type=std_logic lab=PCBI}
C {lab_pin.sym} 2240 0 0 0 {name=l15 sig_type=std_logic lab=PCB}
C {sky130_stdcells/or2_4.sym} 200 200 0 0 {name=xlatch VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {closes on CLK for a short hold, opens on PCB, 21 latch gates} 100 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 140 180 0 0 {name=l16 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 140 220 0 0 {name=l17 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 260 200 0 0 {name=l18 sig_type=std_logic lab=LATCHN}
C {sky130_stdcells/dlxtn_1.sym} 600 200 0 0 {name=xwen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {opens only once CLK is low and the wordlines are low} 500 260 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 510 190 0 0 {name=l19 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 510 210 0 0 {name=l20 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 690 190 0 0 {name=l21 sig_type=std_logic lab=WENL}
C {sky130_stdcells/dlxtn_1.sym} 1000 200 0 0 {name=xa0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 190 0 0 {name=l22 sig_type=std_logic lab=A0}
C {lab_pin.sym} 910 210 0 0 {name=l23 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1090 190 0 0 {name=l24 sig_type=std_logic lab=AL0}
C {sky130_stdcells/dlxtn_1.sym} 1400 200 0 0 {name=xa1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 190 0 0 {name=l25 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1310 210 0 0 {name=l26 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1490 190 0 0 {name=l27 sig_type=std_logic lab=AL1}
C {sky130_stdcells/dlxtn_1.sym} 1800 200 0 0 {name=xa2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1710 190 0 0 {name=l28 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1710 210 0 0 {name=l29 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1890 190 0 0 {name=l30 sig_type=std_logic lab=AL2}
C {sky130_stdcells/dlxtn_1.sym} 2200 200 0 0 {name=xa3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2110 190 0 0 {name=l31 sig_type=std_logic lab=A3}
C {lab_pin.sym} 2110 210 0 0 {name=l32 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 2290 190 0 0 {name=l33 sig_type=std_logic lab=AL3}
C {sky130_stdcells/dlxtn_1.sym} 200 400 0 0 {name=xd0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 390 0 0 {name=l34 sig_type=std_logic lab=D0}
C {lab_pin.sym} 110 410 0 0 {name=l35 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 290 390 0 0 {name=l36 sig_type=std_logic lab=DL0}
C {sky130_stdcells/dlxtn_1.sym} 600 400 0 0 {name=xd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 390 0 0 {name=l37 sig_type=std_logic lab=D1}
C {lab_pin.sym} 510 410 0 0 {name=l38 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 690 390 0 0 {name=l39 sig_type=std_logic lab=DL1}
C {sky130_stdcells/dlxtn_1.sym} 1000 400 0 0 {name=xd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 390 0 0 {name=l40 sig_type=std_logic lab=D2}
C {lab_pin.sym} 910 410 0 0 {name=l41 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1090 390 0 0 {name=l42 sig_type=std_logic lab=DL2}
C {sky130_stdcells/dlxtn_1.sym} 1400 400 0 0 {name=xd3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 390 0 0 {name=l43 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1310 410 0 0 {name=l44 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1490 390 0 0 {name=l45 sig_type=std_logic lab=DL3}
C {sky130_stdcells/dlxtn_1.sym} 1800 400 0 0 {name=xd4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1710 390 0 0 {name=l46 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1710 410 0 0 {name=l47 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1890 390 0 0 {name=l48 sig_type=std_logic lab=DL4}
C {sky130_stdcells/dlxtn_1.sym} 2200 400 0 0 {name=xd5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2110 390 0 0 {name=l49 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2110 410 0 0 {name=l50 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 2290 390 0 0 {name=l51 sig_type=std_logic lab=DL5}
C {sky130_stdcells/dlxtn_1.sym} 200 600 0 0 {name=xd6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 590 0 0 {name=l52 sig_type=std_logic lab=D6}
C {lab_pin.sym} 110 610 0 0 {name=l53 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 290 590 0 0 {name=l54 sig_type=std_logic lab=DL6}
C {sky130_stdcells/dlxtn_1.sym} 600 600 0 0 {name=xd7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 590 0 0 {name=l55 sig_type=std_logic lab=D7}
C {lab_pin.sym} 510 610 0 0 {name=l56 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 690 590 0 0 {name=l57 sig_type=std_logic lab=DL7}
C {sky130_stdcells/dlxtn_1.sym} 1000 600 0 0 {name=xd8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 590 0 0 {name=l58 sig_type=std_logic lab=D8}
C {lab_pin.sym} 910 610 0 0 {name=l59 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1090 590 0 0 {name=l60 sig_type=std_logic lab=DL8}
C {sky130_stdcells/dlxtn_1.sym} 1400 600 0 0 {name=xd9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 590 0 0 {name=l61 sig_type=std_logic lab=D9}
C {lab_pin.sym} 1310 610 0 0 {name=l62 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1490 590 0 0 {name=l63 sig_type=std_logic lab=DL9}
C {sky130_stdcells/dlxtn_1.sym} 1800 600 0 0 {name=xd10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1710 590 0 0 {name=l64 sig_type=std_logic lab=D10}
C {lab_pin.sym} 1710 610 0 0 {name=l65 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1890 590 0 0 {name=l66 sig_type=std_logic lab=DL10}
C {sky130_stdcells/dlxtn_1.sym} 2200 600 0 0 {name=xd11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2110 590 0 0 {name=l67 sig_type=std_logic lab=D11}
C {lab_pin.sym} 2110 610 0 0 {name=l68 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 2290 590 0 0 {name=l69 sig_type=std_logic lab=DL11}
C {sky130_stdcells/dlxtn_1.sym} 200 800 0 0 {name=xd12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 790 0 0 {name=l70 sig_type=std_logic lab=D12}
C {lab_pin.sym} 110 810 0 0 {name=l71 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 290 790 0 0 {name=l72 sig_type=std_logic lab=DL12}
C {sky130_stdcells/dlxtn_1.sym} 600 800 0 0 {name=xd13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 790 0 0 {name=l73 sig_type=std_logic lab=D13}
C {lab_pin.sym} 510 810 0 0 {name=l74 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 690 790 0 0 {name=l75 sig_type=std_logic lab=DL13}
C {sky130_stdcells/dlxtn_1.sym} 1000 800 0 0 {name=xd14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 790 0 0 {name=l76 sig_type=std_logic lab=D14}
C {lab_pin.sym} 910 810 0 0 {name=l77 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1090 790 0 0 {name=l78 sig_type=std_logic lab=DL14}
C {sky130_stdcells/dlxtn_1.sym} 1400 800 0 0 {name=xd15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 790 0 0 {name=l79 sig_type=std_logic lab=D15}
C {lab_pin.sym} 1310 810 0 0 {name=l80 sig_type=std_logic lab=LATCHN}
C {lab_pin.sym} 1490 790 0 0 {name=l81 sig_type=std_logic lab=DL15}
C {sky130_stdcells/inv_1.sym} 1800 800 0 0 {name=xactb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 800 0 0 {name=l82 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 1840 800 0 0 {name=l83 sig_type=std_logic lab=ACTB}
C {sky130_stdcells/nor2_1.sym} 2200 800 0 0 {name=xwr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {write while CLK is high} 2100 860 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2140 780 0 0 {name=l84 sig_type=std_logic lab=ACTB}
C {lab_pin.sym} 2140 820 0 0 {name=l85 sig_type=std_logic lab=WENL}
C {lab_pin.sym} 2260 800 0 0 {name=l86 sig_type=std_logic lab=WR}
C {sky130_stdcells/buf_4.sym} 200 1000 0 0 {name=xwde VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {16 write drivers and wire} 100 1060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 160 1000 0 0 {name=l87 sig_type=std_logic lab=WR}
C {lab_pin.sym} 240 1000 0 0 {name=l88 sig_type=std_logic lab=WDE}
C {sky130_stdcells/and3_2.sym} 600 1000 0 0 {name=xrwl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {five replica segment drivers and the lead copy} 500 1060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 960 0 0 {name=l89 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 540 1000 0 0 {name=l90 sig_type=std_logic lab=WENL}
C {lab_pin.sym} 540 1040 0 0 {name=l91 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 660 1000 0 0 {name=l92 sig_type=std_logic lab=RWLEN}
C {sky130_stdcells/or2_4.sym} 1000 1000 0 0 {name=xwlen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {17 wordline drivers and wire} 900 1060 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 940 980 0 0 {name=l93 sig_type=std_logic lab=WR}
C {lab_pin.sym} 940 1020 0 0 {name=l94 sig_type=std_logic lab=WLRD}
C {lab_pin.sym} 1060 1000 0 0 {name=l95 sig_type=std_logic lab=WLEN}
