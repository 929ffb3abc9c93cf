# Cycle time

The least CLK high time and the least CLK low time are each the slower of two completions at the worst corner and supply end, plus 30 %. CLK high must cover read completion (SAE, sense amplifier and output latch, so clock to Q) and write completion (the last written cell through half the supply). CLK low must cover precharge completion after a write or a read: every bitline, RBL and every sense output back within 10 mV of VDD, measured from CLK's fall through half the supply. The read testbench prints both completions for every cycle (write_done_ns, precharge_write_ns and precharge_read_ns) and runs at CLK high 5.3 ns and low 5.4 ns (section 2), so a precharge still incomplete at the next rising edge fails the run.

## 1. Precharge after a write and after a read

The written bitline of each column swings fully to VSS, so precharge after a write is the longer of the two. After a read the sense amplifier's reset joins its discharged node to the read bitline as SAE falls, which pulls the bitline from its read level down to about 1.25 V to 1.33 V at 1.5 V (bl_reset_v) before precharge restores it. bl_low_v is now the read bitline's lowest level while the selected wordline is on, the read swing itself, and bl_reset_v the dip from the wordline's fall to the next rising edge. The dip is inside the precharge completion after a read.

The read testbench on the drawn column, replica column and row decoder, with the kit cells of control and replica timing extracted (clean-clone run of `.ci/run` on commit b3c7684, CLK low 5.4 ns), gave the figures below at 1.5 V. Each is the slower of the two cycles of its kind.

| Corner | After a write (ns) | After a read (ns) | Read bitline on the wordline (V) | Reset dip (V) |
|--------|--------------------|-------------------|----------------------------------|---------------|
| tt_27C_1v80 | 2.84 | 2.06 | 1.392 | 1.281 |
| ss_n40C_1v50 | 3.76 | 2.86 | 1.398 | 1.317 |
| ff_105C_1v95 | 2.28 | 1.67 | 1.415 | 1.261 |
| sf_n40C_1v50 | 3.41 | 2.65 | 1.424 | 1.328 |
| fs_105C_1v95 | 2.68 | 1.91 | 1.416 | 1.246 |

With the kit's plain netlists for those cells the same testbench had given 4.08 ns after a write at ss_n40C_1v50. Extracted, the cells slowed the chain from CLK's fall through ACT, WLEN, the dummy wordline and PCB by about 0.65 ns, and precharge after a write took 4.72 ns there (4.36 ns at sf_n40C_1v50), over the 4.15 ns of its row. PCB is now two gates after the dummy wordline (a nor2_4 and an inv_8) in place of four, and the write wordline ends one gate after ACT, through WRB, in place of three (design note on the supply current).

## 2. Least CLK high and low times

ss_n40C_1v50 at 1.5 V sets both. There Q settles 4.24 ns after CLK and the last written cell crosses half the supply 4.10 ns after it, so the read sets the least CLK high time, 1.3 x 4.24 ns, taken as 5.6 ns. The written bitlines are back within 10 mV of VDD 3.76 ns after CLK falls, so the least CLK low time of 5.4 ns holds with more than 30 %, and the shortest cycle is 11.0 ns (90.9 MHz). Before the kit cells were extracted the write set the high time at 5.3 ns (1.3 x 4.07 ns), and the read testbench still runs at CLK high 5.3 ns and low 5.4 ns, which leaves every completion less room than the datasheet's times do. Two rows of the design in signoff/kresram.toml hold the precharge completion after a write and after a read at most 4.15 ns (5.4 ns / 1.3) at both supply ends.

Before the replica column and row decoder were drawn, the same write took 4.05 ns to precharge (`signoff sim signoff/kresram.toml read --corner ss_n40C_1v50` on commit 9881fa6, CLK low 4.7 ns), which gave 5.3 ns. The low time was raised to 5.4 ns once the drawn blocks were simulated. The 30 ps were not traced to one block. Precharge waits for the dummy wordline to fall, and the drawn dummy wordline is about 5 % slower than a data wordline (design note on the drawn row decoder), which makes it the likely cause.

## 3. RBL in a read

The waveforms of the read testbench in the clean-clone run on commit 09f332f show RBL falling nearly to VSS in every read at TRIM = 15: at fs_105C_1v95 and 1.5 V it crosses the detector's trip 1.5 ns after CLK, and by the time the replica wordlines have fallen, 0.5 ns later, it is at 0.03 V (at sf_n40C_1v50 and 1.95 V it undershoots to -0.13 V). Its recovery, about 1 ns after CLK falls, is inside the precharge completion after a read. Ending the replica wordlines sooner would save RBL's swing of about 0.35 pC a read, which bears on the supply current rather than on the cycle time.
