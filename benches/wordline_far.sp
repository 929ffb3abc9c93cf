wordline_far testbench: far-end wordline rise across the array core
* ============================================================================
* wordline_far.sp    far-end wordline rise of the array core
* ============================================================================

.include ../build/spice/core.spice

* ----------------------------------------------------------------------------
* Supplies and timing
* ----------------------------------------------------------------------------

vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
vss  vss  0 0

* Row k is read in cycle k. The address moves 0.5 ns before its cycle, once
* the last wordline is down, so that the predecoded lines have settled when
* WLEN rises, as behind the macro's address latches. In each cycle precharge
* is released at 0.35 ns, WLEN is high from 0.55 ns to 1.4 ns and precharge
* returns at 1.9 ns.
.param start = 1n
.param cycle = 2.2n
.param lead  = 0.5n
.param edge  = 50p

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

vs_a0 s_a0 0 pulse(0 {vdd} {start + 1 * cycle - lead} {edge} {edge} {1 * cycle - edge} {2 * cycle})
vs_a1 s_a1 0 pulse(0 {vdd} {start + 2 * cycle - lead} {edge} {edge} {2 * cycle - edge} {4 * cycle})
vs_a2 s_a2 0 pulse(0 {vdd} {start + 4 * cycle - lead} {edge} {edge} {4 * cycle - edge} {8 * cycle})
vs_a3 s_a3 0 pulse(0 {vdd} {start + 8 * cycle - lead} {edge} {edge} {8 * cycle - edge} {16 * cycle})
vs_wlen s_wlen 0 pulse(0 {vdd} {start + 0.55n} {edge} {edge} {0.85n - edge} {cycle})
vs_pcb  s_pcb  0 pulse(0 {vdd} {start + 0.35n} {edge} {edge} {1.55n - edge} {cycle})

* The address buffers match the control's address latches. WLEN and PCB get
* x8 buffers, the output stage of the control's nand2_8 and inv_8.
xb_a0   s_a0   vss vss vddb vddb a0   sky130_fd_sc_hd__buf_2
xb_a1   s_a1   vss vss vddb vddb a1   sky130_fd_sc_hd__buf_2
xb_a2   s_a2   vss vss vddb vddb a2   sky130_fd_sc_hd__buf_2
xb_a3   s_a3   vss vss vddb vddb a3   sky130_fd_sc_hd__buf_2
xb_wlen s_wlen vss vss vddb vddb wlen sky130_fd_sc_hd__buf_8
xb_pcb  s_pcb  vss vss vddb vddb pcb  sky130_fd_sc_hd__buf_8

* ----------------------------------------------------------------------------
* Array core
* ----------------------------------------------------------------------------

* No write and no sensing: WDE, SAE, D and the replica segments stay low.
xdut a0 a1 a2 a3 wlen wldum
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pcb vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ vss vss vss vss vss rbl vdd vss core

* Checkerboard data. The run skips the operating point (uic), which took
* minutes with every bistable cell held by .ic.
.ic v(xdut.xcol0.xcell0.q)={vdd} v(xdut.xcol0.xcell0.qb)=0 v(xdut.xcol1.xcell0.qb)={vdd} v(xdut.xcol1.xcell0.q)=0
.ic v(xdut.xcol2.xcell0.q)={vdd} v(xdut.xcol2.xcell0.qb)=0 v(xdut.xcol3.xcell0.qb)={vdd} v(xdut.xcol3.xcell0.q)=0
.ic v(xdut.xcol4.xcell0.q)={vdd} v(xdut.xcol4.xcell0.qb)=0 v(xdut.xcol5.xcell0.qb)={vdd} v(xdut.xcol5.xcell0.q)=0
.ic v(xdut.xcol6.xcell0.q)={vdd} v(xdut.xcol6.xcell0.qb)=0 v(xdut.xcol7.xcell0.qb)={vdd} v(xdut.xcol7.xcell0.q)=0
.ic v(xdut.xcol8.xcell0.q)={vdd} v(xdut.xcol8.xcell0.qb)=0 v(xdut.xcol9.xcell0.qb)={vdd} v(xdut.xcol9.xcell0.q)=0
.ic v(xdut.xcol10.xcell0.q)={vdd} v(xdut.xcol10.xcell0.qb)=0 v(xdut.xcol11.xcell0.qb)={vdd} v(xdut.xcol11.xcell0.q)=0
.ic v(xdut.xcol12.xcell0.q)={vdd} v(xdut.xcol12.xcell0.qb)=0 v(xdut.xcol13.xcell0.qb)={vdd} v(xdut.xcol13.xcell0.q)=0
.ic v(xdut.xcol14.xcell0.q)={vdd} v(xdut.xcol14.xcell0.qb)=0 v(xdut.xcol15.xcell0.qb)={vdd} v(xdut.xcol15.xcell0.q)=0
.ic v(xdut.xcol0.xcell1.qb)={vdd} v(xdut.xcol0.xcell1.q)=0 v(xdut.xcol1.xcell1.q)={vdd} v(xdut.xcol1.xcell1.qb)=0
.ic v(xdut.xcol2.xcell1.qb)={vdd} v(xdut.xcol2.xcell1.q)=0 v(xdut.xcol3.xcell1.q)={vdd} v(xdut.xcol3.xcell1.qb)=0
.ic v(xdut.xcol4.xcell1.qb)={vdd} v(xdut.xcol4.xcell1.q)=0 v(xdut.xcol5.xcell1.q)={vdd} v(xdut.xcol5.xcell1.qb)=0
.ic v(xdut.xcol6.xcell1.qb)={vdd} v(xdut.xcol6.xcell1.q)=0 v(xdut.xcol7.xcell1.q)={vdd} v(xdut.xcol7.xcell1.qb)=0
.ic v(xdut.xcol8.xcell1.qb)={vdd} v(xdut.xcol8.xcell1.q)=0 v(xdut.xcol9.xcell1.q)={vdd} v(xdut.xcol9.xcell1.qb)=0
.ic v(xdut.xcol10.xcell1.qb)={vdd} v(xdut.xcol10.xcell1.q)=0 v(xdut.xcol11.xcell1.q)={vdd} v(xdut.xcol11.xcell1.qb)=0
.ic v(xdut.xcol12.xcell1.qb)={vdd} v(xdut.xcol12.xcell1.q)=0 v(xdut.xcol13.xcell1.q)={vdd} v(xdut.xcol13.xcell1.qb)=0
.ic v(xdut.xcol14.xcell1.qb)={vdd} v(xdut.xcol14.xcell1.q)=0 v(xdut.xcol15.xcell1.q)={vdd} v(xdut.xcol15.xcell1.qb)=0
.ic v(xdut.xcol0.xcell2.q)={vdd} v(xdut.xcol0.xcell2.qb)=0 v(xdut.xcol1.xcell2.qb)={vdd} v(xdut.xcol1.xcell2.q)=0
.ic v(xdut.xcol2.xcell2.q)={vdd} v(xdut.xcol2.xcell2.qb)=0 v(xdut.xcol3.xcell2.qb)={vdd} v(xdut.xcol3.xcell2.q)=0
.ic v(xdut.xcol4.xcell2.q)={vdd} v(xdut.xcol4.xcell2.qb)=0 v(xdut.xcol5.xcell2.qb)={vdd} v(xdut.xcol5.xcell2.q)=0
.ic v(xdut.xcol6.xcell2.q)={vdd} v(xdut.xcol6.xcell2.qb)=0 v(xdut.xcol7.xcell2.qb)={vdd} v(xdut.xcol7.xcell2.q)=0
.ic v(xdut.xcol8.xcell2.q)={vdd} v(xdut.xcol8.xcell2.qb)=0 v(xdut.xcol9.xcell2.qb)={vdd} v(xdut.xcol9.xcell2.q)=0
.ic v(xdut.xcol10.xcell2.q)={vdd} v(xdut.xcol10.xcell2.qb)=0 v(xdut.xcol11.xcell2.qb)={vdd} v(xdut.xcol11.xcell2.q)=0
.ic v(xdut.xcol12.xcell2.q)={vdd} v(xdut.xcol12.xcell2.qb)=0 v(xdut.xcol13.xcell2.qb)={vdd} v(xdut.xcol13.xcell2.q)=0
.ic v(xdut.xcol14.xcell2.q)={vdd} v(xdut.xcol14.xcell2.qb)=0 v(xdut.xcol15.xcell2.qb)={vdd} v(xdut.xcol15.xcell2.q)=0
.ic v(xdut.xcol0.xcell3.qb)={vdd} v(xdut.xcol0.xcell3.q)=0 v(xdut.xcol1.xcell3.q)={vdd} v(xdut.xcol1.xcell3.qb)=0
.ic v(xdut.xcol2.xcell3.qb)={vdd} v(xdut.xcol2.xcell3.q)=0 v(xdut.xcol3.xcell3.q)={vdd} v(xdut.xcol3.xcell3.qb)=0
.ic v(xdut.xcol4.xcell3.qb)={vdd} v(xdut.xcol4.xcell3.q)=0 v(xdut.xcol5.xcell3.q)={vdd} v(xdut.xcol5.xcell3.qb)=0
.ic v(xdut.xcol6.xcell3.qb)={vdd} v(xdut.xcol6.xcell3.q)=0 v(xdut.xcol7.xcell3.q)={vdd} v(xdut.xcol7.xcell3.qb)=0
.ic v(xdut.xcol8.xcell3.qb)={vdd} v(xdut.xcol8.xcell3.q)=0 v(xdut.xcol9.xcell3.q)={vdd} v(xdut.xcol9.xcell3.qb)=0
.ic v(xdut.xcol10.xcell3.qb)={vdd} v(xdut.xcol10.xcell3.q)=0 v(xdut.xcol11.xcell3.q)={vdd} v(xdut.xcol11.xcell3.qb)=0
.ic v(xdut.xcol12.xcell3.qb)={vdd} v(xdut.xcol12.xcell3.q)=0 v(xdut.xcol13.xcell3.q)={vdd} v(xdut.xcol13.xcell3.qb)=0
.ic v(xdut.xcol14.xcell3.qb)={vdd} v(xdut.xcol14.xcell3.q)=0 v(xdut.xcol15.xcell3.q)={vdd} v(xdut.xcol15.xcell3.qb)=0
.ic v(xdut.xcol0.xcell4.q)={vdd} v(xdut.xcol0.xcell4.qb)=0 v(xdut.xcol1.xcell4.qb)={vdd} v(xdut.xcol1.xcell4.q)=0
.ic v(xdut.xcol2.xcell4.q)={vdd} v(xdut.xcol2.xcell4.qb)=0 v(xdut.xcol3.xcell4.qb)={vdd} v(xdut.xcol3.xcell4.q)=0
.ic v(xdut.xcol4.xcell4.q)={vdd} v(xdut.xcol4.xcell4.qb)=0 v(xdut.xcol5.xcell4.qb)={vdd} v(xdut.xcol5.xcell4.q)=0
.ic v(xdut.xcol6.xcell4.q)={vdd} v(xdut.xcol6.xcell4.qb)=0 v(xdut.xcol7.xcell4.qb)={vdd} v(xdut.xcol7.xcell4.q)=0
.ic v(xdut.xcol8.xcell4.q)={vdd} v(xdut.xcol8.xcell4.qb)=0 v(xdut.xcol9.xcell4.qb)={vdd} v(xdut.xcol9.xcell4.q)=0
.ic v(xdut.xcol10.xcell4.q)={vdd} v(xdut.xcol10.xcell4.qb)=0 v(xdut.xcol11.xcell4.qb)={vdd} v(xdut.xcol11.xcell4.q)=0
.ic v(xdut.xcol12.xcell4.q)={vdd} v(xdut.xcol12.xcell4.qb)=0 v(xdut.xcol13.xcell4.qb)={vdd} v(xdut.xcol13.xcell4.q)=0
.ic v(xdut.xcol14.xcell4.q)={vdd} v(xdut.xcol14.xcell4.qb)=0 v(xdut.xcol15.xcell4.qb)={vdd} v(xdut.xcol15.xcell4.q)=0
.ic v(xdut.xcol0.xcell5.qb)={vdd} v(xdut.xcol0.xcell5.q)=0 v(xdut.xcol1.xcell5.q)={vdd} v(xdut.xcol1.xcell5.qb)=0
.ic v(xdut.xcol2.xcell5.qb)={vdd} v(xdut.xcol2.xcell5.q)=0 v(xdut.xcol3.xcell5.q)={vdd} v(xdut.xcol3.xcell5.qb)=0
.ic v(xdut.xcol4.xcell5.qb)={vdd} v(xdut.xcol4.xcell5.q)=0 v(xdut.xcol5.xcell5.q)={vdd} v(xdut.xcol5.xcell5.qb)=0
.ic v(xdut.xcol6.xcell5.qb)={vdd} v(xdut.xcol6.xcell5.q)=0 v(xdut.xcol7.xcell5.q)={vdd} v(xdut.xcol7.xcell5.qb)=0
.ic v(xdut.xcol8.xcell5.qb)={vdd} v(xdut.xcol8.xcell5.q)=0 v(xdut.xcol9.xcell5.q)={vdd} v(xdut.xcol9.xcell5.qb)=0
.ic v(xdut.xcol10.xcell5.qb)={vdd} v(xdut.xcol10.xcell5.q)=0 v(xdut.xcol11.xcell5.q)={vdd} v(xdut.xcol11.xcell5.qb)=0
.ic v(xdut.xcol12.xcell5.qb)={vdd} v(xdut.xcol12.xcell5.q)=0 v(xdut.xcol13.xcell5.q)={vdd} v(xdut.xcol13.xcell5.qb)=0
.ic v(xdut.xcol14.xcell5.qb)={vdd} v(xdut.xcol14.xcell5.q)=0 v(xdut.xcol15.xcell5.q)={vdd} v(xdut.xcol15.xcell5.qb)=0
.ic v(xdut.xcol0.xcell6.q)={vdd} v(xdut.xcol0.xcell6.qb)=0 v(xdut.xcol1.xcell6.qb)={vdd} v(xdut.xcol1.xcell6.q)=0
.ic v(xdut.xcol2.xcell6.q)={vdd} v(xdut.xcol2.xcell6.qb)=0 v(xdut.xcol3.xcell6.qb)={vdd} v(xdut.xcol3.xcell6.q)=0
.ic v(xdut.xcol4.xcell6.q)={vdd} v(xdut.xcol4.xcell6.qb)=0 v(xdut.xcol5.xcell6.qb)={vdd} v(xdut.xcol5.xcell6.q)=0
.ic v(xdut.xcol6.xcell6.q)={vdd} v(xdut.xcol6.xcell6.qb)=0 v(xdut.xcol7.xcell6.qb)={vdd} v(xdut.xcol7.xcell6.q)=0
.ic v(xdut.xcol8.xcell6.q)={vdd} v(xdut.xcol8.xcell6.qb)=0 v(xdut.xcol9.xcell6.qb)={vdd} v(xdut.xcol9.xcell6.q)=0
.ic v(xdut.xcol10.xcell6.q)={vdd} v(xdut.xcol10.xcell6.qb)=0 v(xdut.xcol11.xcell6.qb)={vdd} v(xdut.xcol11.xcell6.q)=0
.ic v(xdut.xcol12.xcell6.q)={vdd} v(xdut.xcol12.xcell6.qb)=0 v(xdut.xcol13.xcell6.qb)={vdd} v(xdut.xcol13.xcell6.q)=0
.ic v(xdut.xcol14.xcell6.q)={vdd} v(xdut.xcol14.xcell6.qb)=0 v(xdut.xcol15.xcell6.qb)={vdd} v(xdut.xcol15.xcell6.q)=0
.ic v(xdut.xcol0.xcell7.qb)={vdd} v(xdut.xcol0.xcell7.q)=0 v(xdut.xcol1.xcell7.q)={vdd} v(xdut.xcol1.xcell7.qb)=0
.ic v(xdut.xcol2.xcell7.qb)={vdd} v(xdut.xcol2.xcell7.q)=0 v(xdut.xcol3.xcell7.q)={vdd} v(xdut.xcol3.xcell7.qb)=0
.ic v(xdut.xcol4.xcell7.qb)={vdd} v(xdut.xcol4.xcell7.q)=0 v(xdut.xcol5.xcell7.q)={vdd} v(xdut.xcol5.xcell7.qb)=0
.ic v(xdut.xcol6.xcell7.qb)={vdd} v(xdut.xcol6.xcell7.q)=0 v(xdut.xcol7.xcell7.q)={vdd} v(xdut.xcol7.xcell7.qb)=0
.ic v(xdut.xcol8.xcell7.qb)={vdd} v(xdut.xcol8.xcell7.q)=0 v(xdut.xcol9.xcell7.q)={vdd} v(xdut.xcol9.xcell7.qb)=0
.ic v(xdut.xcol10.xcell7.qb)={vdd} v(xdut.xcol10.xcell7.q)=0 v(xdut.xcol11.xcell7.q)={vdd} v(xdut.xcol11.xcell7.qb)=0
.ic v(xdut.xcol12.xcell7.qb)={vdd} v(xdut.xcol12.xcell7.q)=0 v(xdut.xcol13.xcell7.q)={vdd} v(xdut.xcol13.xcell7.qb)=0
.ic v(xdut.xcol14.xcell7.qb)={vdd} v(xdut.xcol14.xcell7.q)=0 v(xdut.xcol15.xcell7.q)={vdd} v(xdut.xcol15.xcell7.qb)=0
.ic v(xdut.xcol0.xcell8.q)={vdd} v(xdut.xcol0.xcell8.qb)=0 v(xdut.xcol1.xcell8.qb)={vdd} v(xdut.xcol1.xcell8.q)=0
.ic v(xdut.xcol2.xcell8.q)={vdd} v(xdut.xcol2.xcell8.qb)=0 v(xdut.xcol3.xcell8.qb)={vdd} v(xdut.xcol3.xcell8.q)=0
.ic v(xdut.xcol4.xcell8.q)={vdd} v(xdut.xcol4.xcell8.qb)=0 v(xdut.xcol5.xcell8.qb)={vdd} v(xdut.xcol5.xcell8.q)=0
.ic v(xdut.xcol6.xcell8.q)={vdd} v(xdut.xcol6.xcell8.qb)=0 v(xdut.xcol7.xcell8.qb)={vdd} v(xdut.xcol7.xcell8.q)=0
.ic v(xdut.xcol8.xcell8.q)={vdd} v(xdut.xcol8.xcell8.qb)=0 v(xdut.xcol9.xcell8.qb)={vdd} v(xdut.xcol9.xcell8.q)=0
.ic v(xdut.xcol10.xcell8.q)={vdd} v(xdut.xcol10.xcell8.qb)=0 v(xdut.xcol11.xcell8.qb)={vdd} v(xdut.xcol11.xcell8.q)=0
.ic v(xdut.xcol12.xcell8.q)={vdd} v(xdut.xcol12.xcell8.qb)=0 v(xdut.xcol13.xcell8.qb)={vdd} v(xdut.xcol13.xcell8.q)=0
.ic v(xdut.xcol14.xcell8.q)={vdd} v(xdut.xcol14.xcell8.qb)=0 v(xdut.xcol15.xcell8.qb)={vdd} v(xdut.xcol15.xcell8.q)=0
.ic v(xdut.xcol0.xcell9.qb)={vdd} v(xdut.xcol0.xcell9.q)=0 v(xdut.xcol1.xcell9.q)={vdd} v(xdut.xcol1.xcell9.qb)=0
.ic v(xdut.xcol2.xcell9.qb)={vdd} v(xdut.xcol2.xcell9.q)=0 v(xdut.xcol3.xcell9.q)={vdd} v(xdut.xcol3.xcell9.qb)=0
.ic v(xdut.xcol4.xcell9.qb)={vdd} v(xdut.xcol4.xcell9.q)=0 v(xdut.xcol5.xcell9.q)={vdd} v(xdut.xcol5.xcell9.qb)=0
.ic v(xdut.xcol6.xcell9.qb)={vdd} v(xdut.xcol6.xcell9.q)=0 v(xdut.xcol7.xcell9.q)={vdd} v(xdut.xcol7.xcell9.qb)=0
.ic v(xdut.xcol8.xcell9.qb)={vdd} v(xdut.xcol8.xcell9.q)=0 v(xdut.xcol9.xcell9.q)={vdd} v(xdut.xcol9.xcell9.qb)=0
.ic v(xdut.xcol10.xcell9.qb)={vdd} v(xdut.xcol10.xcell9.q)=0 v(xdut.xcol11.xcell9.q)={vdd} v(xdut.xcol11.xcell9.qb)=0
.ic v(xdut.xcol12.xcell9.qb)={vdd} v(xdut.xcol12.xcell9.q)=0 v(xdut.xcol13.xcell9.q)={vdd} v(xdut.xcol13.xcell9.qb)=0
.ic v(xdut.xcol14.xcell9.qb)={vdd} v(xdut.xcol14.xcell9.q)=0 v(xdut.xcol15.xcell9.q)={vdd} v(xdut.xcol15.xcell9.qb)=0
.ic v(xdut.xcol0.xcell10.q)={vdd} v(xdut.xcol0.xcell10.qb)=0 v(xdut.xcol1.xcell10.qb)={vdd} v(xdut.xcol1.xcell10.q)=0
.ic v(xdut.xcol2.xcell10.q)={vdd} v(xdut.xcol2.xcell10.qb)=0 v(xdut.xcol3.xcell10.qb)={vdd} v(xdut.xcol3.xcell10.q)=0
.ic v(xdut.xcol4.xcell10.q)={vdd} v(xdut.xcol4.xcell10.qb)=0 v(xdut.xcol5.xcell10.qb)={vdd} v(xdut.xcol5.xcell10.q)=0
.ic v(xdut.xcol6.xcell10.q)={vdd} v(xdut.xcol6.xcell10.qb)=0 v(xdut.xcol7.xcell10.qb)={vdd} v(xdut.xcol7.xcell10.q)=0
.ic v(xdut.xcol8.xcell10.q)={vdd} v(xdut.xcol8.xcell10.qb)=0 v(xdut.xcol9.xcell10.qb)={vdd} v(xdut.xcol9.xcell10.q)=0
.ic v(xdut.xcol10.xcell10.q)={vdd} v(xdut.xcol10.xcell10.qb)=0 v(xdut.xcol11.xcell10.qb)={vdd} v(xdut.xcol11.xcell10.q)=0
.ic v(xdut.xcol12.xcell10.q)={vdd} v(xdut.xcol12.xcell10.qb)=0 v(xdut.xcol13.xcell10.qb)={vdd} v(xdut.xcol13.xcell10.q)=0
.ic v(xdut.xcol14.xcell10.q)={vdd} v(xdut.xcol14.xcell10.qb)=0 v(xdut.xcol15.xcell10.qb)={vdd} v(xdut.xcol15.xcell10.q)=0
.ic v(xdut.xcol0.xcell11.qb)={vdd} v(xdut.xcol0.xcell11.q)=0 v(xdut.xcol1.xcell11.q)={vdd} v(xdut.xcol1.xcell11.qb)=0
.ic v(xdut.xcol2.xcell11.qb)={vdd} v(xdut.xcol2.xcell11.q)=0 v(xdut.xcol3.xcell11.q)={vdd} v(xdut.xcol3.xcell11.qb)=0
.ic v(xdut.xcol4.xcell11.qb)={vdd} v(xdut.xcol4.xcell11.q)=0 v(xdut.xcol5.xcell11.q)={vdd} v(xdut.xcol5.xcell11.qb)=0
.ic v(xdut.xcol6.xcell11.qb)={vdd} v(xdut.xcol6.xcell11.q)=0 v(xdut.xcol7.xcell11.q)={vdd} v(xdut.xcol7.xcell11.qb)=0
.ic v(xdut.xcol8.xcell11.qb)={vdd} v(xdut.xcol8.xcell11.q)=0 v(xdut.xcol9.xcell11.q)={vdd} v(xdut.xcol9.xcell11.qb)=0
.ic v(xdut.xcol10.xcell11.qb)={vdd} v(xdut.xcol10.xcell11.q)=0 v(xdut.xcol11.xcell11.q)={vdd} v(xdut.xcol11.xcell11.qb)=0
.ic v(xdut.xcol12.xcell11.qb)={vdd} v(xdut.xcol12.xcell11.q)=0 v(xdut.xcol13.xcell11.q)={vdd} v(xdut.xcol13.xcell11.qb)=0
.ic v(xdut.xcol14.xcell11.qb)={vdd} v(xdut.xcol14.xcell11.q)=0 v(xdut.xcol15.xcell11.q)={vdd} v(xdut.xcol15.xcell11.qb)=0
.ic v(xdut.xcol0.xcell12.q)={vdd} v(xdut.xcol0.xcell12.qb)=0 v(xdut.xcol1.xcell12.qb)={vdd} v(xdut.xcol1.xcell12.q)=0
.ic v(xdut.xcol2.xcell12.q)={vdd} v(xdut.xcol2.xcell12.qb)=0 v(xdut.xcol3.xcell12.qb)={vdd} v(xdut.xcol3.xcell12.q)=0
.ic v(xdut.xcol4.xcell12.q)={vdd} v(xdut.xcol4.xcell12.qb)=0 v(xdut.xcol5.xcell12.qb)={vdd} v(xdut.xcol5.xcell12.q)=0
.ic v(xdut.xcol6.xcell12.q)={vdd} v(xdut.xcol6.xcell12.qb)=0 v(xdut.xcol7.xcell12.qb)={vdd} v(xdut.xcol7.xcell12.q)=0
.ic v(xdut.xcol8.xcell12.q)={vdd} v(xdut.xcol8.xcell12.qb)=0 v(xdut.xcol9.xcell12.qb)={vdd} v(xdut.xcol9.xcell12.q)=0
.ic v(xdut.xcol10.xcell12.q)={vdd} v(xdut.xcol10.xcell12.qb)=0 v(xdut.xcol11.xcell12.qb)={vdd} v(xdut.xcol11.xcell12.q)=0
.ic v(xdut.xcol12.xcell12.q)={vdd} v(xdut.xcol12.xcell12.qb)=0 v(xdut.xcol13.xcell12.qb)={vdd} v(xdut.xcol13.xcell12.q)=0
.ic v(xdut.xcol14.xcell12.q)={vdd} v(xdut.xcol14.xcell12.qb)=0 v(xdut.xcol15.xcell12.qb)={vdd} v(xdut.xcol15.xcell12.q)=0
.ic v(xdut.xcol0.xcell13.qb)={vdd} v(xdut.xcol0.xcell13.q)=0 v(xdut.xcol1.xcell13.q)={vdd} v(xdut.xcol1.xcell13.qb)=0
.ic v(xdut.xcol2.xcell13.qb)={vdd} v(xdut.xcol2.xcell13.q)=0 v(xdut.xcol3.xcell13.q)={vdd} v(xdut.xcol3.xcell13.qb)=0
.ic v(xdut.xcol4.xcell13.qb)={vdd} v(xdut.xcol4.xcell13.q)=0 v(xdut.xcol5.xcell13.q)={vdd} v(xdut.xcol5.xcell13.qb)=0
.ic v(xdut.xcol6.xcell13.qb)={vdd} v(xdut.xcol6.xcell13.q)=0 v(xdut.xcol7.xcell13.q)={vdd} v(xdut.xcol7.xcell13.qb)=0
.ic v(xdut.xcol8.xcell13.qb)={vdd} v(xdut.xcol8.xcell13.q)=0 v(xdut.xcol9.xcell13.q)={vdd} v(xdut.xcol9.xcell13.qb)=0
.ic v(xdut.xcol10.xcell13.qb)={vdd} v(xdut.xcol10.xcell13.q)=0 v(xdut.xcol11.xcell13.q)={vdd} v(xdut.xcol11.xcell13.qb)=0
.ic v(xdut.xcol12.xcell13.qb)={vdd} v(xdut.xcol12.xcell13.q)=0 v(xdut.xcol13.xcell13.q)={vdd} v(xdut.xcol13.xcell13.qb)=0
.ic v(xdut.xcol14.xcell13.qb)={vdd} v(xdut.xcol14.xcell13.q)=0 v(xdut.xcol15.xcell13.q)={vdd} v(xdut.xcol15.xcell13.qb)=0
.ic v(xdut.xcol0.xcell14.q)={vdd} v(xdut.xcol0.xcell14.qb)=0 v(xdut.xcol1.xcell14.qb)={vdd} v(xdut.xcol1.xcell14.q)=0
.ic v(xdut.xcol2.xcell14.q)={vdd} v(xdut.xcol2.xcell14.qb)=0 v(xdut.xcol3.xcell14.qb)={vdd} v(xdut.xcol3.xcell14.q)=0
.ic v(xdut.xcol4.xcell14.q)={vdd} v(xdut.xcol4.xcell14.qb)=0 v(xdut.xcol5.xcell14.qb)={vdd} v(xdut.xcol5.xcell14.q)=0
.ic v(xdut.xcol6.xcell14.q)={vdd} v(xdut.xcol6.xcell14.qb)=0 v(xdut.xcol7.xcell14.qb)={vdd} v(xdut.xcol7.xcell14.q)=0
.ic v(xdut.xcol8.xcell14.q)={vdd} v(xdut.xcol8.xcell14.qb)=0 v(xdut.xcol9.xcell14.qb)={vdd} v(xdut.xcol9.xcell14.q)=0
.ic v(xdut.xcol10.xcell14.q)={vdd} v(xdut.xcol10.xcell14.qb)=0 v(xdut.xcol11.xcell14.qb)={vdd} v(xdut.xcol11.xcell14.q)=0
.ic v(xdut.xcol12.xcell14.q)={vdd} v(xdut.xcol12.xcell14.qb)=0 v(xdut.xcol13.xcell14.qb)={vdd} v(xdut.xcol13.xcell14.q)=0
.ic v(xdut.xcol14.xcell14.q)={vdd} v(xdut.xcol14.xcell14.qb)=0 v(xdut.xcol15.xcell14.qb)={vdd} v(xdut.xcol15.xcell14.q)=0
.ic v(xdut.xcol0.xcell15.qb)={vdd} v(xdut.xcol0.xcell15.q)=0 v(xdut.xcol1.xcell15.q)={vdd} v(xdut.xcol1.xcell15.qb)=0
.ic v(xdut.xcol2.xcell15.qb)={vdd} v(xdut.xcol2.xcell15.q)=0 v(xdut.xcol3.xcell15.q)={vdd} v(xdut.xcol3.xcell15.qb)=0
.ic v(xdut.xcol4.xcell15.qb)={vdd} v(xdut.xcol4.xcell15.q)=0 v(xdut.xcol5.xcell15.q)={vdd} v(xdut.xcol5.xcell15.qb)=0
.ic v(xdut.xcol6.xcell15.qb)={vdd} v(xdut.xcol6.xcell15.q)=0 v(xdut.xcol7.xcell15.q)={vdd} v(xdut.xcol7.xcell15.qb)=0
.ic v(xdut.xcol8.xcell15.qb)={vdd} v(xdut.xcol8.xcell15.q)=0 v(xdut.xcol9.xcell15.q)={vdd} v(xdut.xcol9.xcell15.qb)=0
.ic v(xdut.xcol10.xcell15.qb)={vdd} v(xdut.xcol10.xcell15.q)=0 v(xdut.xcol11.xcell15.q)={vdd} v(xdut.xcol11.xcell15.qb)=0
.ic v(xdut.xcol12.xcell15.qb)={vdd} v(xdut.xcol12.xcell15.q)=0 v(xdut.xcol13.xcell15.q)={vdd} v(xdut.xcol13.xcell15.qb)=0
.ic v(xdut.xcol14.xcell15.qb)={vdd} v(xdut.xcol14.xcell15.q)=0 v(xdut.xcol15.xcell15.q)={vdd} v(xdut.xcol15.xcell15.qb)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu
.save v(vdd) v(wlen) v(pcb) v(wldum) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 10p 36.2n 0 10p uic

* The extraction is capacitance only, so each wordline is one node and v(wlK)
* is also the gate voltage of column 15's cell. The wordlines settle from 0 V
* after uic, so every measure starts after the first nanosecond. WLDUM rises
* in every cycle and is timed in the last.
.control
run
let low  = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
foreach line wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  meas tran edge trig v($line) val=$&low td=1n rise=1 targ v($line) val=$&high td=1n rise=1
  let rise = 1e12 * edge
  echo "rise_ps = $&rise"
end
meas tran edge trig v(wldum) val=$&low td=1n rise=16 targ v(wldum) val=$&high td=1n rise=16
let rise = 1e12 * edge
echo "dummy_rise_ps = $&rise"
rusage space
.endc

.end
