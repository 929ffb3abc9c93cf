high bitline in a read
* ============================================================================
* high_line.sp    cell 0 read on free bitlines with a replayed wordline
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param shift  = 2n
.param t_stop = 13n

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

* The bitlines are precharged and released, and the data wordline of a read
* at code 0 (high_line_wordline.inc, from the wordline run) is replayed on
* WL0 shift later. Cell 0 holds the 0 on BL, the other rows hold 1.
vdd  vdd 0 {vdd}
vpcb pcb 0 pwl(0 0 {shift - 0.5n} 0 {shift - 0.45n} {vdd})
.include high_line_wordline.inc
xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pcb 0 0 0 s sb bl blb vdd 0 column
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_qb)=0 v(xcol.xcell1_q)={vdd}
.ic v(xcol.xcell2_qb)=0 v(xcol.xcell2_q)={vdd}
.ic v(xcol.xcell3_qb)=0 v(xcol.xcell3_q)={vdd}
.ic v(xcol.xcell4_qb)=0 v(xcol.xcell4_q)={vdd}
.ic v(xcol.xcell5_qb)=0 v(xcol.xcell5_q)={vdd}
.ic v(xcol.xcell6_qb)=0 v(xcol.xcell6_q)={vdd}
.ic v(xcol.xcell7_qb)=0 v(xcol.xcell7_q)={vdd}
.ic v(xcol.xcell8_qb)=0 v(xcol.xcell8_q)={vdd}
.ic v(xcol.xcell9_qb)=0 v(xcol.xcell9_q)={vdd}
.ic v(xcol.xcell10_qb)=0 v(xcol.xcell10_q)={vdd}
.ic v(xcol.xcell11_qb)=0 v(xcol.xcell11_q)={vdd}
.ic v(xcol.xcell12_qb)=0 v(xcol.xcell12_q)={vdd}
.ic v(xcol.xcell13_qb)=0 v(xcol.xcell13_q)={vdd}
.ic v(xcol.xcell14_qb)=0 v(xcol.xcell14_q)={vdd}
.ic v(xcol.xcell15_qb)=0 v(xcol.xcell15_q)={vdd}
.ic v(bl)={vdd} v(blb)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu
.tran 0.01n {t_stop} 0 0.01n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata high_line.txt v(wl0) v(bl) v(blb)
rusage space
.endc

.end
