read testbench at CEIL_CODE: near and far rows against opposite data
* ============================================================================
* read_ceil.sp    the read testbench at the BIST's CEIL_CODE
* ============================================================================
* The slowest code a die keeps without its flag has the largest split that a
* read may see; this deck holds it on transistors where the model puts that
* split highest (crossings, sf_n40C_1v95).

.include ../spice/kresram.spice
.include ceil_trim.inc
.include ../build/benches/read_stimulus.inc
.include read_body.inc

.end
