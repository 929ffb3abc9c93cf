power-up testbench: VDD ramped from zero with CLK low
* ============================================================================
* power_up.sp    highest wordline voltage while VDD ramps up
* ============================================================================

.include ../spice/kresram.spice
.include kept_trim.inc

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

* The bench buffers ramp with the macro, and every input is held low, so CEN
* selects the macro throughout.
vdd  vdd  0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 1u {vdd})
vss  vss  0 0
vs_low s_low 0 0
xb_clk s_low vss vss vddb vddb clk sky130_fd_sc_hd__buf_4
xb_cen s_low vss vss vddb vddb cen sky130_fd_sc_hd__buf_2
xb_wen s_low vss vss vddb vddb wen sky130_fd_sc_hd__buf_2
xb_a0 s_low vss vss vddb vddb a0 sky130_fd_sc_hd__buf_2
xb_a1 s_low vss vss vddb vddb a1 sky130_fd_sc_hd__buf_2
xb_a2 s_low vss vss vddb vddb a2 sky130_fd_sc_hd__buf_2
xb_a3 s_low vss vss vddb vddb a3 sky130_fd_sc_hd__buf_2
xb_d0 s_low vss vss vddb vddb d0 sky130_fd_sc_hd__buf_2
xb_d1 s_low vss vss vddb vddb d1 sky130_fd_sc_hd__buf_2
xb_d2 s_low vss vss vddb vddb d2 sky130_fd_sc_hd__buf_2
xb_d3 s_low vss vss vddb vddb d3 sky130_fd_sc_hd__buf_2
xb_d4 s_low vss vss vddb vddb d4 sky130_fd_sc_hd__buf_2
xb_d5 s_low vss vss vddb vddb d5 sky130_fd_sc_hd__buf_2
xb_d6 s_low vss vss vddb vddb d6 sky130_fd_sc_hd__buf_2
xb_d7 s_low vss vss vddb vddb d7 sky130_fd_sc_hd__buf_2
xb_d8 s_low vss vss vddb vddb d8 sky130_fd_sc_hd__buf_2
xb_d9 s_low vss vss vddb vddb d9 sky130_fd_sc_hd__buf_2
xb_d10 s_low vss vss vddb vddb d10 sky130_fd_sc_hd__buf_2
xb_d11 s_low vss vss vddb vddb d11 sky130_fd_sc_hd__buf_2
xb_d12 s_low vss vss vddb vddb d12 sky130_fd_sc_hd__buf_2
xb_d13 s_low vss vss vddb vddb d13 sky130_fd_sc_hd__buf_2
xb_d14 s_low vss vss vddb vddb d14 sky130_fd_sc_hd__buf_2
xb_d15 s_low vss vss vddb vddb d15 sky130_fd_sc_hd__buf_2

xdut clk cen wen a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2 trim3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss kresram

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu
.save v(vdd) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.wldum) v(xdut.xrep.rwl0) v(xdut.sae) v(xdut.wde)
.tran 1n 1.2u uic

.control
run
let wl_high = vecmax(v(xdut.xrep.rwl0))
if vecmax(v(xdut.wl0)) > wl_high
  let wl_high = vecmax(v(xdut.wl0))
end
if vecmax(v(xdut.wl1)) > wl_high
  let wl_high = vecmax(v(xdut.wl1))
end
if vecmax(v(xdut.wl2)) > wl_high
  let wl_high = vecmax(v(xdut.wl2))
end
if vecmax(v(xdut.wl3)) > wl_high
  let wl_high = vecmax(v(xdut.wl3))
end
if vecmax(v(xdut.wl4)) > wl_high
  let wl_high = vecmax(v(xdut.wl4))
end
if vecmax(v(xdut.wl5)) > wl_high
  let wl_high = vecmax(v(xdut.wl5))
end
if vecmax(v(xdut.wl6)) > wl_high
  let wl_high = vecmax(v(xdut.wl6))
end
if vecmax(v(xdut.wl7)) > wl_high
  let wl_high = vecmax(v(xdut.wl7))
end
if vecmax(v(xdut.wl8)) > wl_high
  let wl_high = vecmax(v(xdut.wl8))
end
if vecmax(v(xdut.wl9)) > wl_high
  let wl_high = vecmax(v(xdut.wl9))
end
if vecmax(v(xdut.wl10)) > wl_high
  let wl_high = vecmax(v(xdut.wl10))
end
if vecmax(v(xdut.wl11)) > wl_high
  let wl_high = vecmax(v(xdut.wl11))
end
if vecmax(v(xdut.wl12)) > wl_high
  let wl_high = vecmax(v(xdut.wl12))
end
if vecmax(v(xdut.wl13)) > wl_high
  let wl_high = vecmax(v(xdut.wl13))
end
if vecmax(v(xdut.wl14)) > wl_high
  let wl_high = vecmax(v(xdut.wl14))
end
if vecmax(v(xdut.wl15)) > wl_high
  let wl_high = vecmax(v(xdut.wl15))
end
if vecmax(v(xdut.wldum)) > wl_high
  let wl_high = vecmax(v(xdut.wldum))
end
let wl_highest_mv = 1e3 * wl_high
print wl_highest_mv
rusage space
.endc

.end
