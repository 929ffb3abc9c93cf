v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================} -400 -400 0 0 0.3 0.3 {}
T {bitline_load.sch    bitline load capacitors} -400 -370 0 0 0.3 0.3 {}
T {============================================} -400 -340 0 0 0.3 0.3 {}
N -400 -200 -200 -200 {lab=BL}
N -200 -200 -200 -130 {lab=BL}
N -400 -260 300 -260 {lab=BLB}
N 300 -260 300 -130 {lab=BLB}
N -400 0 -200 0 {lab=VSS}
N -200 0 300 0 {lab=VSS}
N -200 -70 -200 0 {lab=VSS}
N 300 -70 300 0 {lab=VSS}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=BL}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=BLB}
C {iopin.sym} -400 0 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} -200 -100 0 0 {name=CBL W=3 L=7.8 MF=1 model=cap_mim_m3_2 spiceprefix=X}
T {with cells, periphery and wire, C_BL stays at 100 fF or less at high MIM capacitance} -185 -55 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_2.sym} 300 -100 0 0 {name=CBLB W=3 L=7.8 MF=1 model=cap_mim_m3_2 spiceprefix=X}
T {equal to CBL} 315 -55 0 0 0.2 0.2 {layer=8}
