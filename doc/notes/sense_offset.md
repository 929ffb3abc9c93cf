# Sense offset

## 1. Testbench window at the slow cold corner

The first sense_offset deck judged the outputs 1.5 ns after the SAE buffer input. At ss_n40C_1v50 every one of 30 mismatch samples stopped with neither output low at a split a few millivolts from the offset, so no figure was printed (sense_offset, first deck). The kit buf_8 driving 16 amplifiers gives SAE a 10 % to 90 % rise of 0.94 ns there, and the latch regenerates with a time constant of about 250 ps at -40 C and 1.5 V, so a latch with a sub-millivolt input needs several nanoseconds.

The window now ends 4 ns after the buffer input. A bisection step that still finds both outputs high takes its split as the offset, since the input is then within a small fraction of a millivolt of it, while the two end points must still give a clean decision. The 30 samples at ss_n40C_1v50 then gave a mean of -0.95 mV and a sigma of 6.63 mV (sense_offset, second deck).

## 2. Systematic offset of the drawn sense amplifier

With mismatch off, the extracted column gave 4.5 mV to 7.9 mV of offset, positive at every locked corner, where a mirrored latch gives none. The devices on the two latch nodes (xsense_nbl and xsense_nblb in the extracted netlist) are extracted with equal sizes and junction areas, so the offset came from the wire capacitance. Three parts of the sense amplifier's layout loaded NBLB more than NBL:

- D ran on met3 straight down from the write driver's stub over NBLB's met2 drop, and coupled 0.387 fF to NBLB against 0.104 fF to NBL.
- The two stack-source straps of the output stages crossed the column at two fixed heights. The upper one (NBLB) lay beside the substrate tap and the ground bus, and took 0.112 fF more to VSS.
- The cross-coupling met1 of NBL ran over the tail's middle source strip and that of NBLB over the VDD source strip of the load row, which gave NBLB 0.048 fF more to VDD and NBL 0.038 fF more to the tail.

The extracted netlist of the tt_27C_1v80 run was rerun by hand under signoff's start-up file with the two capacitances of one net to the latch nodes set to their mean. Equalising D alone moved the offset from 7.08 mV to 2.39 mV, VSS alone to 5.22 mV, VDD alone to 6.30 mV and the tail alone to 6.10 mV, and all the latch capacitances together gave -0.05 mV.

The sense amplifier and the column were changed as follows. The bitcell, the pitch, the block heights and every port are unchanged.

- D crosses the sense amplifier on the column axis (x = 2.335 um to 2.665 um, over the VDD track), midway between the two latch drops. It jogs back to the stub's x range at the D pin and in the empty strip at the bottom of the write driver (layout/column.tcl, `sense_amp::d_track`).
- The two stack-source straps cross at the column axis. Each has one half at the upper height and one half at the lower, and NBLB passes under NBL on li at the crossing.
- The substrate tap was split to the two ends of the row and moved 0.35 um up, and the tail's ground strips reach the bus through their own contacts.
- The middle source strips of the latch's nfet and pfet rows stop short of the cross-coupling met1, so that neither latch node runs over them.

The capacitances below were listed by `python3 tools/latch_caps.py build/extracted/column.spice` after `make extract`, on commit 07e8782 (before) and on commit d10534e (after). Each row pairs a net on the NBL side with its mirror on the NBLB side.

| NBL to | NBLB to | NBL before (fF) | NBLB before (fF) | NBL after (fF) | NBLB after (fF) |
|--------|---------|-----------------|------------------|----------------|-----------------|
| D | D | 0.104 | 0.387 | 0.219 | 0.230 |
| VSS | VSS | 0.538 | 0.651 | 0.559 | 0.576 |
| VDD | VDD | 1.803 | 1.851 | 1.787 | 1.819 |
| tail | tail | 0.407 | 0.368 | 0.353 | 0.335 |
| SAE | SAE | 0.281 | 0.272 | 0.284 | 0.274 |
| BL | BLB | 0.932 | 0.933 | 0.933 | 0.933 |
| BLB | BL | 0.037 | 0.040 | 0.039 | 0.040 |
| S | SB | 0.061 | 0.047 | 0.066 | 0.060 |
| SB | S | 0.066 | 0.043 | 0.050 | 0.044 |
| WDE | WDE | 0.014 | 0.017 | 0.014 | 0.018 |
| all nets but the other latch node | | 4.250 | 4.618 | 4.314 | 4.334 |

The capacitance between the two latch nodes rose from 1.110 fF to 1.185 fF, where the straps now cross.

The offsets below come from `signoff sim signoff/kresram.toml sense_offset --corner C --samples 0` at each corner, on the same two commits. Each figure was unchanged when the deck was rerun by hand at half its step (`tran 2.5p 5n 0 10p`) but at fs_105C_1v95, where it moved by one bisection step to 0.537 mV.

| Corner | Before (mV) | After (mV) |
|--------|-------------|------------|
| tt_27C_1v80 | 7.080 | 0.439 |
| ss_n40C_1v50 | 4.492 | 0.195 |
| ff_105C_1v95 | 7.861 | 0.537 |
| sf_n40C_1v50 | 4.834 | 0.244 |
| fs_105C_1v95 | 7.373 | 0.439 |

Two earlier layouts were run with the same command on the way. With D on the axis alone, the offset at tt_27C_1v80 was 2.588 mV. With the tap moved and the middle source strips shortened as well, but the stack-source straps still at two fixed heights, NBLB kept 0.073 fF more to VSS and the offset was 1.318 mV (tt_27C_1v80), 0.684 mV (ss_n40C_1v50), 1.514 mV (ff_105C_1v95), 0.830 mV (sf_n40C_1v50) and 1.318 mV (fs_105C_1v95).

The column's configuration passed whole after the change (`signoff run signoff/column.toml -j 3`, SIGNOFF PASS), with DRC, LVS and the planted spacer fault, and signoff runs the 30 mismatch samples of its offset row at tt_27C_1v80. The two extremes were run with the same samples by `signoff sim -j 3 signoff/column.toml sense_offset --corner ss_n40C_1v50,ff_105C_1v95`. The table gives the mean and sigma of the 30 offsets at each corner, against the limit of 15 mV on sigma.

| Corner | Mean (mV) | Sigma (mV) | Run |
|--------|-----------|------------|-----|
| tt_27C_1v80 | -1.91 | 7.32 | `signoff run signoff/column.toml -j 3` |
| ss_n40C_1v50 | -2.23 | 7.33 | `signoff sim` of the two extremes |
| ff_105C_1v95 | -1.73 | 6.81 | `signoff sim` of the two extremes |
