* ============================================================================
* ceil_trim.inc    trim code of the read testbench at CEIL_CODE
* ============================================================================
* TRIM = 13 (14 replica cells), the BIST's CEIL_CODE from the model
* (rtl/kept_code.svh): the slowest code that a die may keep without its
* flag. read_ceil.sp holds the split there at the point that binds it;
* bist_bench fails if this code and the header differ.
.param trim_code = 13
.include trim_sources.inc
