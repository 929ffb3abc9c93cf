# Bitcell write margin at fs_105C_1v95 run at 1.5 V

The first cut of the bitcell had pull-ups of W = 0.42 µm, L = 0.15 µm, access devices of 0.42/0.15 and pull-downs of 0.64/0.15. Its write margin at fs_105C_1v95 run at 1.5 V over 30 mismatch samples (bitcell_write, first cut) had a mean of 323 mV and a sigma of 55 mV, so mean minus 3 sigma was 159 mV, below the 200 mV limit. Read SNM at sf_n40C_1v50 and 1.5 V was 167 mV at mean minus 3 sigma (bitcell_snm, first cut), far above its 70 mV limit, so read stability could be traded for writability.

The pull-ups were lengthened to 0.30 µm, which about halves their current at the fast-PMOS corner and reduces their threshold mismatch. The access devices were widened to 0.50 µm, and the pull-downs to 0.80 µm to keep a cell ratio of 1.6. The same runs then gave a write margin of 332 mV at mean minus 3 sigma (mean 455 mV, sigma 41 mV) and a read SNM of 183 mV at mean minus 3 sigma (mean 238 mV, sigma 18 mV).
