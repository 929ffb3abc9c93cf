* ============================================================================
* read_body.inc    the read testbench without its trim code and stimulus
* ============================================================================
* Included by read.sp (kept code), read_ceil.sp (CEIL_CODE) and
* read_mismatch.sp (kept code, reads only) after the trim code's .param and
* sources and the stimulus, which sets t_stop.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The macro has its own supply so that idd_ua leaves out the bench buffers.
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
vss  vss  0 0

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

xb_clk s_clk vss vss vddb vddb clk sky130_fd_sc_hd__buf_4
xb_cen s_cen vss vss vddb vddb cen sky130_fd_sc_hd__buf_2
xb_wen s_wen vss vss vddb vddb wen sky130_fd_sc_hd__buf_2
xb_a0  s_a0  vss vss vddb vddb a0  sky130_fd_sc_hd__buf_2
xb_a1  s_a1  vss vss vddb vddb a1  sky130_fd_sc_hd__buf_2
xb_a2  s_a2  vss vss vddb vddb a2  sky130_fd_sc_hd__buf_2
xb_a3  s_a3  vss vss vddb vddb a3  sky130_fd_sc_hd__buf_2
xb_d0  s_d0  vss vss vddb vddb d0  sky130_fd_sc_hd__buf_2
xb_d1  s_d1  vss vss vddb vddb d1  sky130_fd_sc_hd__buf_2
xb_d2  s_d2  vss vss vddb vddb d2  sky130_fd_sc_hd__buf_2
xb_d3  s_d3  vss vss vddb vddb d3  sky130_fd_sc_hd__buf_2
xb_d4  s_d4  vss vss vddb vddb d4  sky130_fd_sc_hd__buf_2
xb_d5  s_d5  vss vss vddb vddb d5  sky130_fd_sc_hd__buf_2
xb_d6  s_d6  vss vss vddb vddb d6  sky130_fd_sc_hd__buf_2
xb_d7  s_d7  vss vss vddb vddb d7  sky130_fd_sc_hd__buf_2
xb_d8  s_d8  vss vss vddb vddb d8  sky130_fd_sc_hd__buf_2
xb_d9  s_d9  vss vss vddb vddb d9  sky130_fd_sc_hd__buf_2
xb_d10 s_d10 vss vss vddb vddb d10 sky130_fd_sc_hd__buf_2
xb_d11 s_d11 vss vss vddb vddb d11 sky130_fd_sc_hd__buf_2
xb_d12 s_d12 vss vss vddb vddb d12 sky130_fd_sc_hd__buf_2
xb_d13 s_d13 vss vss vddb vddb d13 sky130_fd_sc_hd__buf_2
xb_d14 s_d14 vss vss vddb vddb d14 sky130_fd_sc_hd__buf_2
xb_d15 s_d15 vss vss vddb vddb d15 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------

xdut clk cen wen a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2 trim3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss kresram

cq0  q0  0 20f
cq1  q1  0 20f
cq2  q2  0 20f
cq3  q3  0 20f
cq4  q4  0 20f
cq5  q5  0 20f
cq6  q6  0 20f
cq7  q7  0 20f
cq8  q8  0 20f
cq9  q9  0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

* The array contents and the old Q word are set at time zero by
* read_stimulus.inc. The run skips the operating point (uic), which took
* minutes with 256 bistable cells held by .ic.

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* trtol=1: with the default the sense amplifier resolved the wrong way under a
* 0.1 ns step, and its timing moved by 0.1 ns. At 0.02 ns the default relative
* tolerance left the split 2.8 mV from a 0.01 ns run, so it is tightened. The
* step may grow to 0.1 ns while the macro is idle (design note on the time
* step).
.option klu trtol=1 reltol=1e-4
.save v(clk) v(vdd) v(xdut.sae) v(xdut.wl0) v(xdut.wl15) v(xdut.xrep.rwl0) v(xdut.xrep.rwl1)
+ v(xdut.xrep.rwl2) v(xdut.xrep.rwl3) v(xdut.xrep.rwl4) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3)
+ v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7)
+ v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11)
+ v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
+ v(xdut.xcol0.xcell0_q) v(xdut.xcol0.xcell15_q) v(xdut.xcol1.xcell0_q) v(xdut.xcol1.xcell15_q)
+ v(xdut.xcol2.xcell0_q) v(xdut.xcol2.xcell15_q) v(xdut.xcol3.xcell0_q) v(xdut.xcol3.xcell15_q)
+ v(xdut.xcol4.xcell0_q) v(xdut.xcol4.xcell15_q) v(xdut.xcol5.xcell0_q) v(xdut.xcol5.xcell15_q)
+ v(xdut.xcol6.xcell0_q) v(xdut.xcol6.xcell15_q) v(xdut.xcol7.xcell0_q) v(xdut.xcol7.xcell15_q)
+ v(xdut.xcol8.xcell0_q) v(xdut.xcol8.xcell15_q) v(xdut.xcol9.xcell0_q) v(xdut.xcol9.xcell15_q)
+ v(xdut.xcol10.xcell0_q) v(xdut.xcol10.xcell15_q) v(xdut.xcol11.xcell0_q) v(xdut.xcol11.xcell15_q)
+ v(xdut.xcol12.xcell0_q) v(xdut.xcol12.xcell15_q) v(xdut.xcol13.xcell0_q) v(xdut.xcol13.xcell15_q)
+ v(xdut.xcol14.xcell0_q) v(xdut.xcol14.xcell15_q) v(xdut.xcol15.xcell0_q) v(xdut.xcol15.xcell15_q)
+ v(xdut.rbl)
+ v(xdut.s0) v(xdut.sb0) v(xdut.s1) v(xdut.sb1) v(xdut.s2) v(xdut.sb2) v(xdut.s3) v(xdut.sb3)
+ v(xdut.s4) v(xdut.sb4) v(xdut.s5) v(xdut.sb5) v(xdut.s6) v(xdut.sb6) v(xdut.s7) v(xdut.sb7)
+ v(xdut.s8) v(xdut.sb8) v(xdut.s9) v(xdut.sb9) v(xdut.s10) v(xdut.sb10) v(xdut.s11) v(xdut.sb11)
+ v(xdut.s12) v(xdut.sb12) v(xdut.s13) v(xdut.sb13) v(xdut.s14) v(xdut.sb14) v(xdut.s15) v(xdut.sb15)
.tran 0.02n {t_stop} 0 0.1n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata read_waves.txt v(clk) v(vdd) v(xdut.sae) v(xdut.wl0) v(xdut.wl15) v(xdut.xrep.rwl0) v(xdut.xrep.rwl1) v(xdut.xrep.rwl2) v(xdut.xrep.rwl3) v(xdut.xrep.rwl4) v(xdut.xcol0.xcell0_q) v(xdut.xcol0.xcell15_q) v(xdut.xcol1.xcell0_q) v(xdut.xcol1.xcell15_q) v(xdut.xcol2.xcell0_q) v(xdut.xcol2.xcell15_q) v(xdut.xcol3.xcell0_q) v(xdut.xcol3.xcell15_q) v(xdut.xcol4.xcell0_q) v(xdut.xcol4.xcell15_q) v(xdut.xcol5.xcell0_q) v(xdut.xcol5.xcell15_q) v(xdut.xcol6.xcell0_q) v(xdut.xcol6.xcell15_q) v(xdut.xcol7.xcell0_q) v(xdut.xcol7.xcell15_q) v(xdut.xcol8.xcell0_q) v(xdut.xcol8.xcell15_q) v(xdut.xcol9.xcell0_q) v(xdut.xcol9.xcell15_q) v(xdut.xcol10.xcell0_q) v(xdut.xcol10.xcell15_q) v(xdut.xcol11.xcell0_q) v(xdut.xcol11.xcell15_q) v(xdut.xcol12.xcell0_q) v(xdut.xcol12.xcell15_q) v(xdut.xcol13.xcell0_q) v(xdut.xcol13.xcell15_q) v(xdut.xcol14.xcell0_q) v(xdut.xcol14.xcell15_q) v(xdut.xcol15.xcell0_q) v(xdut.xcol15.xcell15_q) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rbl) v(xdut.s0) v(xdut.sb0) v(xdut.s1) v(xdut.sb1) v(xdut.s2) v(xdut.sb2) v(xdut.s3) v(xdut.sb3) v(xdut.s4) v(xdut.sb4) v(xdut.s5) v(xdut.sb5) v(xdut.s6) v(xdut.sb6) v(xdut.s7) v(xdut.sb7) v(xdut.s8) v(xdut.sb8) v(xdut.s9) v(xdut.sb9) v(xdut.s10) v(xdut.sb10) v(xdut.s11) v(xdut.sb11) v(xdut.s12) v(xdut.sb12) v(xdut.s13) v(xdut.sb13) v(xdut.s14) v(xdut.sb14) v(xdut.s15) v(xdut.sb15)
rusage space
.endc

