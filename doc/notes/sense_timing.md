# Data wordline after sense enable

In the first whole-macro read (read testbench, tt_27C_1v80, 1.5 V) every bit read at random. The data wordline rose at 12.3 ns, after SAE at 12.2 ns, so the sense amplifiers fired on equal bitlines. The lead copy in replica_timing held the detector, the SAE NAND and buffer and a 72 fF stand-in load, and the lead path then added an AND gate, the WLEN OR gate and the wordline driver, so t_lead came to about 1.0 ns. The replica bitline meanwhile fell to its trip point within 0.15 ns of the replica wordline, because the cell's read current is about 100 uA at 1.5 V, about twice the plan's estimate.

The lead copy was cut to the input inverter, the detector copy and four inverters, with the AND gate and WLEN OR gate standing for the SAE NAND and buffer. The SAE driver was raised from inv_8 to inv_16 with a nand2_4, because 16 amplifiers load SAE with about 220 fF and inv_8 took 0.58 ns from DONEB to SAE. The same read then gave a split of 145 mV to 193 mV at tt_27C_1v80 across 1.5 V and 1.95 V.

# Bitline split over corners

The split is set by three things that were tried in turn, each with the read testbench at tt_27C_1v80 (1.5 V and 1.95 V):

1. Lead copy without the SAE NAND, buffer and load stand-in, RBL load of two bitline_load cells with both capacitors on RBL: split 97 mV to 135 mV.
2. Three bitline_load cells on RBL: 199 mV to 242 mV, over the 220 mV limit at 1.95 V.
3. Two and a half (one capacitor of the third cell on RBL): 143 mV to 193 mV.

At the other corners the third setting gave 85 mV to 88 mV at ff_105C_1v95 run at 1.5 V and up to 255 mV at ss_n40C_1v50 run at 1.95 V (whole sign-off run on a clean clone), so the row was still missed at both ends, with a spread of 2.9 times against the window's 2.4. The bitline slews at 0.76 mV/ps to 1.43 mV/ps at 1.5 V, against the plan's 0.15 mV/ps to 0.6 mV/ps, so the difference between the detector delay and the lead weighs heavily.

Most of the spread came from supply. The detector was a skewed static inverter whose NMOS grew stronger with VDD, so it tripped further below VDD at 1.95 V. The detector node is now cleared by an NMOS while CLK is low and held only by a weak keeper (0.42/4) from DONEB, with the same change in the lead copy, so it trips close to one PMOS threshold below VDD at either supply. The remaining settings were then found with the read testbench at all five corners and both supplies:

4. New detector with a 0.42/2 keeper, lead copy of four inverters, two and a half bitline_load cells, TRIM = 11: 143 mV to 336 mV, a spread of 2.35 times.
5. Lead copy cut to two inverters, two bitline_load cells, TRIM = 15: 134 mV to 302 mV.
6. One bitline_load cell, TRIM = 12: 79 mV to 201 mV.
7. One bitline_load cell, TRIM = 11: 90.0 mV to 222.5 mV.
8. Keeper lengthened to 4 um: 93.2 mV (ff_105C_1v95, 1.5 V) to 217.3 mV (sf_n40C_1v50, 1.95 V), inside the window at every point with about 3 mV to spare at each end.

The margin is thin, so the split must be checked again once the column is drawn and its capacitances replace the estimates. A slower bitline, from a lower cell read current or a larger bitline load within the supply-current row, would widen it.
