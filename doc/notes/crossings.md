# Shortest testbenches at the crossings

Each block's shortest testbench was run once at the six corners of `signoff/crossings.toml`, with no mismatch and at each corner's own supply: `signoff sim signoff/crossings.toml bitcell_qcrit bitcell_snm bitcell_write --samples 0`, the column's sense_offset testbench with the same corners, and the read testbench through the sign-off run of crossings.toml. No block stopped working. The figures are listed below.

| Corner | Qcrit (fC) | Read SNM (mV) | Write margin (mV) | Write time (ps) | Sense offset (mV) |
|--------|-----------|---------------|-------------------|-----------------|-------------------|
| sf, 105 C, 1.5 V | 18.54 | 236.9 | 701.7 | 155 | 6.30 |
| fs, -40 C, 1.5 V | 20.72 | 364.5 | 458.4 | 215 | 4.64 |
| fs, 105 C, 1.5 V, low R and C | 17.90 | 351.3 | 476.8 | 215 | 5.52 |
| sf, -40 C, 1.95 V, high R and C | 27.75 | 321.9 | 987.4 | 117 | 7.86 |
| ff, 105 C, 1.5 V, high R and C | 21.96 | 271.3 | 628.0 | 186 | 6.20 |
| ss, -40 C, 1.95 V, low R and C | 22.75 | 418.9 | 819.7 | 120 | 7.28 |

The bitline split failed at two of these corners before RBL carried BL's mix of capacitance (design note on the bitline split over corners), so split and clock to Q at the four corners that cross capacitors and resistors against transistors are rows of crossings.toml. Read SNM and Qcrit at sf, 105 C, and write margin and write time at fs, -40 C, stay rows there too, with 30 mismatch samples for the margins, because those are the worst crossings for the cell. The other figures above are far from their limits and are not kept as rows.
