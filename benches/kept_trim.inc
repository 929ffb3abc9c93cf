* ============================================================================
* kept_trim.inc    trim code of every timing testbench
* ============================================================================
* FLOOR_CODE, the fastest code whose split holds the floor at every corner,
* supply end and crossing (design note on the bitline split over corners):
* n = TRIM + 1 replica cells.
.param trim_code = 15
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {vdd * floor(trim_code / 8)}
