# Cycle time

The least CLK high time and the least CLK low time are each the slower of two completions at the worst corner and supply end, plus 30 %. CLK high must cover read completion (SAE, sense amplifier and output latch, so clock to Q) and write completion (the last written cell through half the supply). CLK low must cover precharge completion after a write or a read: every bitline, RBL and every sense output back within 10 mV of VDD, measured from CLK's fall through half the supply. The read testbench prints both completions for every cycle (write_done_ns, precharge_write_ns and precharge_read_ns) and runs at the least high and low times, so a precharge still incomplete at the next rising edge fails the run.

## 1. Precharge after a write and after a read

The written bitline of each column swings fully to VSS, so precharge after a write is the longer of the two. After a read the sense amplifier's reset joins its discharged node to the read bitline as SAE falls, which pulls the bitline from its read level down to about 1.1 V to 1.2 V at 1.5 V (bl_reset_v) before precharge restores it. bl_low_v is now the read bitline's lowest level while the selected wordline is on, the read swing itself, and bl_reset_v the dip from the wordline's fall to the next rising edge. The dip is inside the precharge completion after a read.

The read testbench on the drawn column, replica column and row decoder (`make signoff` on commit 90581a1, CLK low 5.3 ns) gave the figures below at 1.5 V. Each is the slower of the two cycles of its kind.

| Corner | After a write (ns) | After a read (ns) | Read bitline on the wordline (V) | Reset dip (V) |
|--------|--------------------|-------------------|----------------------------------|---------------|
| tt_27C_1v80 | 2.99 | 2.08 | 1.361 | 1.135 |
| ss_n40C_1v50 | 4.08 | 2.88 | 1.355 | 1.179 |
| ff_105C_1v95 | 2.44 | 1.67 | 1.392 | 1.126 |
| sf_n40C_1v50 | 3.79 | 2.72 | 1.364 | 1.177 |
| fs_105C_1v95 | 2.83 | 1.91 | 1.396 | 1.104 |

## 2. Least CLK high and low times

The write at ss_n40C_1v50 and 1.5 V sets both. Its last cell crosses half the supply 4.07 ns after CLK, against 3.75 ns from CLK to Q, so the least CLK high time stays 1.3 x 4.07 ns, taken as 5.3 ns. Its bitlines are back within 10 mV of VDD 4.08 ns after CLK falls, so the least CLK low time is 1.3 x 4.08 ns, taken as 5.4 ns, and the shortest cycle 10.7 ns (93 MHz). Two rows of the design in signoff/kresram.toml hold the precharge completion after a write and after a read at most 4.15 ns (5.4 ns / 1.3) at both supply ends.

Before the replica column and row decoder were drawn, the same write took 4.05 ns to precharge (`signoff sim signoff/kresram.toml read --corner ss_n40C_1v50` on commit 9881fa6, CLK low 4.7 ns), which gave 5.3 ns. The low time was raised to 5.4 ns once the drawn blocks were simulated. The 30 ps were not traced to one block. Precharge waits for the dummy wordline to fall, and the drawn dummy wordline is about 5 % slower than a data wordline (design note on the drawn row decoder), which makes it the likely cause. In the same pair of runs the precharge after a read fell from 3.61 ns to 2.88 ns, also not traced.

## 3. RBL in a read

The waveforms of the read testbench in the clean-clone run on commit 09f332f show RBL falling nearly to VSS in every read at TRIM = 15: at fs_105C_1v95 and 1.5 V it crosses the detector's trip 1.5 ns after CLK, and by the time the replica wordlines have fallen, 0.5 ns later, it is at 0.03 V (at sf_n40C_1v50 and 1.95 V it undershoots to -0.13 V). Its recovery, about 1 ns after CLK falls, is inside the precharge completion after a read. Ending the replica wordlines sooner would save RBL's swing of about 0.35 pC a read, which bears on the supply current rather than on the cycle time.
