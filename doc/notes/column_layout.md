# Drawn column slice

The column is drawn by layout/column.tcl from one file for each leaf block, at a pitch of 5.0 um. Two things went wrong on the way.

The kit's Magic search path holds cells named write_driver and sense_amp from its SRAM macros. A plain `load write_driver` opened the kit's cell, and the first cuts of both blocks were drawn on top of it, so signoff checked the kit's cell instead. Each block's procedure now creates its cell in memory before loading it, and the column script draws every block in the same Magic session before placing it, so the column's .mag refers only to the cells saved beside it.

The sense amplifier routes SAE on two met2 lines beside the BL and BLB tracks, and the extraction gives SAE 7.6 fF in every column (1.16 fF of it to BL), where the schematic estimate for all 16 columns was 13 fF. SAE then rose about 100 ps later behind its single inv_16 and the bitline split reached 340 mV at sf, 1.95 V. The SAE driver was raised to a nand2_8 into three inv_16 (design note on the bitline split over corners), and the sense-offset testbench now loads SAE with 114 fF for the other 15 columns' wire.

The extracted column also had a systematic sense offset of 7.6 mV at tt_27C_1v80 with no mismatch (`signoff sim signoff/column.toml sense_offset --samples 0`). It was first put down to the bitcell's met3 plates, which load BL and BLB unequally (QB's plate couples 0.28 fF to BLB and the Q landing 0.20 fF to BL). The design review of the kresram plan (section 8.3) found that making all 64 cell-to-bitline capacitances of the extraction equal left the offset at 7.57 mV, and that the cause was the sense amplifier's own wiring, which the design note on the sense offset describes with its fix.

