# Sense-amplifier outputs and bitline isolation

The first output stage drove each of S and SB from an inverter on one latch node followed by a NAND2 with SAE. With zero split (scratch testbench of the amplifier alone, tt_27C_1v80) the latch nodes hung at about 0.73 V, below the inverter threshold, and S and SB both fell to VSS for about 0.4 ns before the latch resolved. Skewing the inverters below the metastable level kept the outputs apart but slowed a 90 mV read at ss_n40C_1v50 to 320 ps in the same testbench.

Each output is now pulled down through two NMOS in series, one on SAE and one gated by the opposite latch node with its source on the output's own latch node. SB can then fall only once NBLB stands a threshold above NBL, and S only in the reverse case, so the two outputs cannot fall together. A PMOS on SAE holds each output high while SAE is low, and a PMOS on the opposite latch node keeps the losing output high. With zero split both outputs stayed within 1 % of VDD at tt_27C_1v80 and ff_105C_1v95 (same testbench).

With 1 µm isolation devices the latch nodes lagged a bitline falling at 0.86 mV/ps by about 50 mV at ss_n40C_1v50 (scratch column read testbench, 1.5 V), so a 100 mV split reached the latch as 35 mV and took 285 ps to 300 ps from SAE to SB. The isolation devices were widened to 2 µm and the latch PMOS to 3 µm. The same testbench then gave 224 ps to 236 ps for a split of 102 mV.
