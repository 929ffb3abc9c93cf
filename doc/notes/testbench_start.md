# Whole-macro testbench start and step

The first read testbench held the 256 cells and the output latches with .ic and let ngspice find an operating point. The dynamic gmin stepping of that operating point took 300 s of the 320 s run at tt_27C_1v80, and with .nodeset in place of .ic the cells settled at the metastable point (0.62 V). The macro and read testbenches now start with uic, so the cells, the output latches and Q start where .ic puts them and every other node starts at 0 V. The supplies and precharge then settle in under 2 ns, well before the first rising edge at 10 ns.

With the default trtol of 7 and a 0.1 ns step, the sense amplifier of column 0 resolved the wrong way in the read testbench at tt_27C_1v80 and 1.5 V, and SAE and the wordline moved by about 0.1 ns against a 10 ps step. With trtol=1 the 0.1 ns step gave the same edges as the 10 ps step within 10 ps, so both decks set it.
