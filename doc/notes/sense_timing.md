# Data wordline after sense enable

In the first whole-macro read (read testbench, tt_27C_1v80, 1.5 V) every bit read at random. The data wordline rose at 12.3 ns, after SAE at 12.2 ns, so the sense amplifiers fired on equal bitlines. The lead copy in replica_timing held the detector, the SAE NAND and buffer and a 72 fF stand-in load, and the lead path then added an AND gate, the WLEN OR gate and the wordline driver, so t_lead came to about 1.0 ns. The replica bitline meanwhile fell to its trip point within 0.15 ns of the replica wordline, because the cell's read current is about 100 uA at 1.5 V, about twice the plan's estimate.

The lead copy was cut to the input inverter, the detector copy and four inverters, with the AND gate and WLEN OR gate standing for the SAE NAND and buffer. The SAE driver was raised from inv_8 to inv_16 with a nand2_4, because 16 amplifiers load SAE with about 220 fF and inv_8 took 0.58 ns from DONEB to SAE. The same read then gave a split of 145 mV to 193 mV at tt_27C_1v80 across 1.5 V and 1.95 V.

# Bitline split over corners

The split is set by three things that were tried in turn, each with the read testbench at tt_27C_1v80 (1.5 V and 1.95 V):

1. Lead copy without the SAE NAND, buffer and load stand-in, RBL load of two bitline_load cells with both capacitors on RBL: split 97 mV to 135 mV.
2. Three bitline_load cells on RBL: 199 mV to 242 mV, over the 220 mV limit at 1.95 V.
3. Two and a half (one capacitor of the third cell on RBL): 143 mV to 193 mV.

At the other corners the third setting gives 85 mV to 88 mV at ff_105C_1v95 run at 1.5 V and up to 251 mV at ss_n40C_1v50 run at 1.95 V, so the bitline_split row is still missed at both ends. The cause is the bitline slew, 0.76 mV/ps to 1.43 mV/ps at 1.5 V against the plan's 0.15 mV/ps to 0.6 mV/ps. With the replica bitline reaching its trip point 0.1 ns to 0.15 ns after its wordline, the split is set mostly by the difference between the detector delay and the lead, which are gate delays that do not track the cell current. Meeting the window needs a lower cell read current or a larger bitline load, which the supply-current row (239.6 uA of 300 uA at tt) leaves little room for.
