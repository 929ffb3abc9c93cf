v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {bitline_load.sch    bitline load capacitors} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 0 0 0 {name=CBL W=3 L=7.8 MF=1 model=cap_mim_m3_2 spiceprefix=X}
T {with cells, periphery and wire, C_BL stays at 100 fF or less at high MIM capacitance} 100 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 0 0 0 {name=CBLB W=3 L=7.8 MF=1 model=cap_mim_m3_2 spiceprefix=X}
T {equal to CBL} 500 60 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
