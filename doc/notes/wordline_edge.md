# Bitlines at the wordline edge

This is a check of design review finding 1.1 rather than a failure. A copy of the read testbench with a 10 ps step and the wordline, PCB and both bitlines of columns 0 and 1 saved was run at tt_27C_1v80 and 1.5 V, with the lead copy of four inverters, the inv_16 SAE driver and two bitline_load cells on RBL. When PCB rose, both bitlines of every column rose together from 1.500 V to 1.517 V by coupling through the precharge gates. When the wordline of row 0 rose (11.55 ns to 11.65 ns), the high bitline of each column rose by a further 5 mV to 20 mV while the low one had already begun to fall at about 1.1 mV/ps. The wordline-edge charge of the near-minimum access device is therefore common to both lines and an order of magnitude below the split, against the 0.3 V to 0.7 V that the review found for a long access device. The split printed by the read testbench is signed and was positive at every corner and supply of the whole sign-off run.
