model_split reference: row 0 read at every code
* ============================================================================
* reference.sp    macro reading row 0 once at each trim code
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include macro.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_stop = 100n

* Row 0 holds the word that every read reads, the other rows its inverse.
* CLK stays high past each code's SAE, and TRIM steps to the next code while
* CLK is low (reference_sources.inc).
.include macro_bench.inc
.include reference_sources.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The split is read where SAE crosses half the supply, so the step and the
* relative tolerance are those of the read testbench, which place SAE's edge
* within a few picoseconds. At 0.05 ns the data wordline's edge spread over
* 10 ps across the 16 reads at sf_n40C_1v50. The step may grow to 0.1 ns
* while the macro is idle.
.option klu trtol=1 reltol=1e-4
.save v(clk) v(vdd) v(xdut.sae) v(xdut.rbl) v(xdut.doneb) v(xdut.wl0) v(xdut.xrep.rwl0)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3)
+ v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7)
+ v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11)
+ v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
.tran 0.02n {t_stop} 0 0.1n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata reference.txt v(clk) v(vdd) v(xdut.sae) v(xdut.rbl) v(xdut.doneb) v(xdut.wl0) v(xdut.xrep.rwl0) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
rusage space
.endc

.end
