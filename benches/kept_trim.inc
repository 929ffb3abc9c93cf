* ============================================================================
* kept_trim.inc    trim code of every timing testbench
* ============================================================================
* TRIM = 15 (n = TRIM + 1 replica cells), the code at which the timing rows
* are closed on the extracted column. It is also the BIST's FLOOR_CODE from
* the model (rtl/kept_code.svh), which a nominal die keeps; bist_bench fails
* if the two differ.
.param trim_code = 15
.include trim_sources.inc
