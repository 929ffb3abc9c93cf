read testbench: near and far rows against opposite data
* ============================================================================
* read.sp    clock to Q and bitline split at the least CLK high time
* ============================================================================

.include ../spice/kresram.spice
.include kept_trim.inc
.include ../build/benches/read_stimulus.inc
.include read_body.inc

.end
