* ============================================================================
* macro_bench.inc    macro reading row 0, inputs through kit buffers
* ============================================================================
* Included by reference.sp and wordline.sp, whose own include holds CLK,
* TRIM and the array contents.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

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

* Every cycle reads row 0, data inputs low.
vs_cen s_cen 0 0
vs_wen s_wen 0 {vdd}
vs_a0  s_a0  0 0
vs_a1  s_a1  0 0
vs_a2  s_a2  0 0
vs_a3  s_a3  0 0
vs_d0  s_d0  0 0
vs_d1  s_d1  0 0
vs_d2  s_d2  0 0
vs_d3  s_d3  0 0
vs_d4  s_d4  0 0
vs_d5  s_d5  0 0
vs_d6  s_d6  0 0
vs_d7  s_d7  0 0
vs_d8  s_d8  0 0
vs_d9  s_d9  0 0
vs_d10 s_d10 0 0
vs_d11 s_d11 0 0
vs_d12 s_d12 0 0
vs_d13 s_d13 0 0
vs_d14 s_d14 0 0
vs_d15 s_d15 0 0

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
