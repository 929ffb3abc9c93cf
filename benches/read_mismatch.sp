read testbench under mismatch: near and far rows in opposite words
* ============================================================================
* read_mismatch.sp    the read testbench's reads, with a short first step
* ============================================================================
* The two reads of mismatch_stimulus.inc (python/kresram/pattern.py,
* mismatch_cycles) on the read testbench's circuit, supplies and loads: each
* sense amplifier resolves both ways, and the far row's wordline comes last.
* The writes of the read testbench are left out; they bear on precharge, not
* on the sense window, and the read testbench holds them on every corner.

.include ../spice/kresram.spice
.include kept_trim.inc
.include ../build/benches/mismatch_stimulus.inc
.include read_body.inc

* Some mismatch samples stopped at the first step after the uic start
* (timestep too small at 0.2 ps). This source drives no node of the macro.
* Its breakpoints at 0.1 ps and 0.2 ps hold the first steps short.
vstart start 0 pwl(0 0 0.1p 0 0.2p 0)

.end
