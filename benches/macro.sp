macro testbench: eight words in both polarities at 50 MHz
* ============================================================================
* macro.sp    whole macro, alternating writes and trailing reads
* ============================================================================

* The macro with a supply meter on each block: the shipped top level, with
* each block's VDD taken through 1 mohm (python/kresram/metered_top.py).
.include ../build/benches/kresram_metered.spice
.include kept_trim.inc
.include ../build/benches/macro_stimulus.inc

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

* Every cell and output latch starts at 0. The run skips the operating point
* (uic), which took minutes with 256 bistable cells held by .ic.
.include ../build/benches/macro_start.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* trtol=1: with the default the sense amplifier resolved the wrong way under a
* 0.1 ns step, and its timing moved by 0.1 ns. The step may grow to 2 ns
* while the macro is idle, which took 43 % of the points off a run and moved
* the supply current by 0.01 % (design note on the time step).
.option klu trtol=1

* The simulator's junction conductance (gmin) would otherwise stand for part
* of the standby leakage.
.option gmin=1e-15
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd)
+ @r.xdut.rmeter_control[i] @r.xdut.rmeter_timing[i] @r.xdut.rmeter_replica[i]
+ @r.xdut.rmeter_decoder[i] @r.xdut.rmeter_array[i] @r.xdut.rmeter_output[i]
.tran 0.1n {t_stop} 0 2n uic

.control
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Supply devices read by name
* ----------------------------------------------------------------------------

* The column slice has one VDD net, so the sense amplifiers' share is the
* channel current of their PMOS on VDD in the extracted column (latch pair,
* output precharge and keepers). Gate overlap and junction charge to VDD are
* left out, a few percent of a block's charge. The input latches are read
* the same way, from their PMOS on VDD. ngspice gives a PMOS's id
* as positive from source to drain whichever terminal the netlist calls the
* drain, so each term is current drawn from VDD.
set dot = "."
set columns = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set sense_pmos = ( x1 x22 x34 x35 x62 x116 x139 x150 )
set pmos = ".msky130_fd_pr__pfet_01v8[id]"
set latches = ( xcen xwen xa0 xa1 xa2 xa3 xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15 )
set latch_pmos = ( xmpd xmpf xmpy xmpq )
foreach column $columns
  foreach device $sense_pmos
    save @m.xdut.xcol$column$dot$device$pmos
  end
end
foreach latch $latches
  foreach device $latch_pmos
    save @m.xdut.xctl$dot$latch$dot$device$pmos
  end
end

run

* ----------------------------------------------------------------------------
* Supply current of the pattern
* ----------------------------------------------------------------------------

meas tran idd_avg avg i(vdd) from=10n to=$&t_pattern
let idd_ua = -1e6 * idd_avg
print idd_ua

* ----------------------------------------------------------------------------
* Charge per cycle of each supply branch
* ----------------------------------------------------------------------------

let i_sense = 0 * time
foreach column $columns
  foreach device $sense_pmos
    let i_sense = i_sense + @m.xdut.xcol$column$dot$device$pmos
  end
end
let i_input = 0 * time
foreach latch $latches
  foreach device $latch_pmos
    let i_input = i_input + @m.xdut.xctl$dot$latch$dot$device$pmos
  end
end
let i_total = -i(vdd)
let i_array = @r.xdut.rmeter_array[i] - i_sense
let i_control = @r.xdut.rmeter_control[i] - i_input
let i_timing = @r.xdut.rmeter_timing[i]
let i_replica = @r.xdut.rmeter_replica[i]
let i_decoder = @r.xdut.rmeter_decoder[i]
let i_output = @r.xdut.rmeter_output[i]

* Each cycle runs from 1 ns before its rising edge to 1 ns before the next
* one, so a cycle's charge includes its own precharge and the input latches
* taking the next cycle's inputs. meas integrates to the first point past
* its end, which must lie where the macro is quiet, not on the next edge.
let read_from = t_read - 1e-9
let read_end = read_from + t_period
let write_from = t_write - 1e-9
let write_end = write_from + t_period
set fc = "_fc"
foreach branch total array sense replica decoder control timing input output
  meas tran q_read_$branch integ i_$branch from=$&read_from to=$&read_end
  meas tran q_write_$branch integ i_$branch from=$&write_from to=$&write_end
  let q_read_$branch$fc = 1e15 * q_read_$branch
  let q_write_$branch$fc = 1e15 * q_write_$branch
  print q_read_$branch$fc q_write_$branch$fc
end

* ----------------------------------------------------------------------------
* Standby, CEN high
* ----------------------------------------------------------------------------

meas tran idd_low avg i(vdd) from=$&t_low_from to=$&t_low_to
meas tran idd_high avg i(vdd) from=$&t_high_from to=$&t_high_to
let idd_standby_na = -1e9 * idd_low
let idd_standby_clk_high_na = -1e9 * idd_high
print idd_standby_na idd_standby_clk_high_na

wrdata macro_waves.txt v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage space
.endc
.end
