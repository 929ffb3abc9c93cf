# Input latches closing on PCB

The address, data and WEN latches were first gated by PCB alone, so that they open only once the wordlines are low. They then closed only when PCB rose, which was the clock buffer, the ACT NOR and the PCB gates after the clock edge. At ss_n40C_1v50 and sf_n40C_1v50 run at 1.5 V that took longer than 1 ns, and the testbench inputs, which change 1 ns after the rising edge, were captured for the wrong cycle (read testbench, first control: a write cycle read instead).

The latches are now open while LATCH is high, the NOR of the buffered clock and PCB, and LATCHN, its inverse, drives their other clocked devices. They close on the clock edge through that one NOR gate, and still open only once CLK is low and PCB has fallen after the dummy wordline. The CEN latch is open while CLK is low, on CLKB and the buffered clock.

With the input latches on LATCH and LATCHN, the read testbench at ss_n40C_1v50, 1.5 V (the deck of the clean-clone run on commit fd9e219, rerun by hand at half its step with the latch nodes saved) shows LATCH falling 0.56 ns and LATCHN rising 0.95 ns after CLK crosses half the supply at the macro's pin, against inputs that cross 1.1 ns after it. At sf_n40C_1v50 the two come 0.50 ns and 0.87 ns after CLK. Until LATCHN is high an input that falls can still pull the storage node up through the input stage's PMOS, so at ss the margin for a falling input is about 0.15 ns, and in both runs every latch held its value until the next low phase.

## BIST outputs held to the input timing

The datasheet asks that CEN, WEN, A and D be stable from 9.7 ns before the rising edge until 1 ns after it, and the BIST's constraints (`flow/constraint.sdc`) had 5 ns and 0.5 ns on every output. Putting 9.7 ns and 1 ns on every output made the flow add hold buffers on TRIM as well, whose delay at the slow corner left 0.61 ns of setup slack on TRIM's half-period path (hand run of `flow/bist_flow.sh`). The times now apply to cen, wen, address and data alone; TRIM keeps its half period and the processor's outputs 5 ns and 0.5 ns. The flow then gave setup slack 1.568 ns on wen at the slow corner and hold slack 0.135 ns (bist_flow in the clean-clone run on commit 3b31ff7).
