* ============================================================================
* kept_trim.inc    trim code of every timing testbench
* ============================================================================
* TRIM = 15 (n = TRIM + 1 replica cells), the code at which the timing rows
* are closed on the extracted column. It is also the BIST's FLOOR_CODE from
* the model (rtl/kept_code.svh), which a nominal die keeps; bist_bench fails
* if the two differ.
.param trim_code = 15
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {vdd * floor(trim_code / 8)}
