read testbench under mismatch: near and far rows against opposite data
* ============================================================================
* read_mismatch.sp    the read testbench with a short first step
* ============================================================================

.include ../spice/kresram.spice
.include kept_trim.inc
.include read_body.inc

* Some mismatch samples stopped at the first step after the uic start
* (timestep too small at 0.2 ps). This source drives no node of the macro.
* Its breakpoints at 0.1 ps and 0.2 ps hold the first steps short.
vstart start 0 pwl(0 0 0.1p 0 0.2p 0)

.end
