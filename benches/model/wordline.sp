wordline edges of a read at codes 0 and 15
* ============================================================================
* wordline.sp    wordline and PCB edges of free reads
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include macro.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_stop = 14n

* One read at the slowest and one at the fastest code
* (wordline_sources.inc). Holding RBL at VDD instead, so that the lines stay
* up, moved every edge about 6 ps earlier than in a free read.
.include macro_bench.inc
.include wordline_sources.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* At the reference's 0.05 ns step the wordline edges of single reads spread
* over about 9 ps (16 reads at tt_27C_1v80), while one read at 0.01 ns put
* them within 2 ps of those reads' mean. The relative tolerance is left at
* its default: with 1e-4 this run stopped on a time step too small at 0.1 ps
* at sf_n40C_1v95_high_rc.
.option klu trtol=1
.save v(clk) v(xdut.wl0) v(xdut.xrep.rwl0) v(xdut.xrep.rwl1) v(xdut.xrep.rwl2) v(xdut.xrep.rwl3) v(xdut.xrep.rwl4) v(xdut.pcb)
.tran 0.01n {t_stop} 0 0.01n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata wordline.txt v(clk) v(xdut.wl0) v(xdut.xrep.rwl0) v(xdut.xrep.rwl1) v(xdut.xrep.rwl2) v(xdut.xrep.rwl3) v(xdut.xrep.rwl4) v(xdut.pcb)
rusage space
.endc

.end
