# Drawn replica column

## 1. Design

The replica column is two replica slices beside a strip of segment loads, drawn by `layout/replica_column.tcl` from the same block scripts as the data slice. It is 15.8 um wide and 124.0 um tall (1959.2 um2), with the strip at x = 0 to 5.8 um, the first slice at 5.8 um and the second at 10.8 um. Each slice holds 16 replica cells and its own precharge, bitline load, write driver and sense amplifier in the data slice's floorplan and 4.25 um row pitch. The BL tracks of both slices are joined as RBL on met3 in the spacer above the precharge, and each BLB track is tied to VDD there on met2. The replica cell is the bitcell with QB tied to the VDD li strap, so that Q reads 0 through the access device and MPD1 in series, as in a read of the data cell.

The wordline, WDE and SAE straps of the replica variants (replica_bitcell, replica_write_driver, replica_sense_amp) stop 0.07 um inside each edge, so that no strap joins the data column on the left or the other slice. WDE and SAE are tied to VSS inside each variant, and D is tied to VSS on met3. PCB runs across the strip and both slices, because RBL is precharged with the bitlines. The first slice's straps are bridged on met1 to the five segment lanes, and the second slice's straps are tied down to their own VSS rails. The data column placed at the replica column's left edge in one Magic cell, checked outside CI with Magic's full DRC and its extraction, gave no DRC error and joined only PCB and VSS across the boundary. The core's own LVS is not built yet.

The block has the following ports, each labelled on metal in the top cell.

| Port | Layer | Function |
|------|-------|----------|
| RWL0 to RWL4 | met2 lane in the strip | Trim segments of 1, 1, 2, 4 and 8 rows (rows 0, 1, 2 to 3, 4 to 7, 8 to 15) |
| PCB | met1 at the strip's left edge | Precharge, active low, continues into the data column |
| RBL | met2, first slice's BL track | Replica bitline |
| VDD, VSS | met2 in the strip | Supplies |

The five segment drivers are not part of the drawn block. They sit in `spice/replica_path.spice` with the replica column, and the macro instantiates that level as `xrep`, so probes such as `xdut.xrep.rwl0` are unchanged.

## 2. Segment loads

A data wordline crosses 16 slices and carries 32 access gates and its strap. In each data cell one access device has its source at 0 V and sits in saturation once the wordline is up, and the other lies between two nodes at VDD and never inverts. A dummy gate with source and drain at VSS inverts fully and takes more charge than either. Each segment therefore carries 32 less twice its row count of dummy gates (nfet_01v8, 0.42 um by 0.60 um each), split between VSS and VDD in the proportion that brought the schematic gate charge of each segment within 3 % of a data row's 32 access gates at the five locked corners, and a met2 lane between VSS shields whose length sets its wire. The strip also carries the substrate taps of the dummies.

The dummy gates of each segment are listed below, as drawn and in `spice/replica_column.spice`.

| Segment | Rows | Dummy gates at VSS | Dummy gates at VDD | Extracted wire |
|---------|------|--------------------|--------------------|----------------|
| RWL0 | 1 | 11 (W = 4.62 um) | 19 (W = 7.98 um) | 25.09 fF |
| RWL1 | 1 | 11 (W = 4.62 um) | 19 (W = 7.98 um) | 24.97 fF |
| RWL2 | 2 | 10 (W = 4.20 um) | 18 (W = 7.56 um) | 25.09 fF |
| RWL3 | 4 | 9 (W = 3.78 um) | 15 (W = 6.30 um) | 25.02 fF |
| RWL4 | 8 | 6 (W = 2.52 um) | 10 (W = 4.20 um) | 25.05 fF |

The extracted wire is the sum of the capacitors on each net in `build/extracted/replica_column.spice`, against 25.00 fF for a data wordline (16 times the 1.56 fF on each WL of `build/extracted/column.spice`).

## 3. Charge against the data lines

The wordline charge testbench (`signoff sim benches/extra_runs.toml wordline_charge --corner NAME`) raises WL3 of the extracted column and then each segment of the extracted replica column in turn from 0 V to VDD in 100 ps, with BL, BLB and RBL held at VDD and every other line held low. The data wordline is taken as 16 times the one column's charge, because the 16 slices of a row are identical and abut strap to strap. Every cell holds Q low, which leaves one access device of each cell in saturation whatever the data. The RBL charge is the row of `signoff/replica_column.toml` (`signoff run signoff/replica_column.toml`), which pulls BL of the extracted column and RBL of the extracted replica column from VDD to half the supply in 1 ns with every wordline, WDE and SAE low and PCB high.

The figures at the five locked corners are given below. Each segment column is that segment's charge over the data wordline's.

| Corner | Data wordline | RWL0 | RWL1 | RWL2 | RWL3 | RWL4 | C_BL | C_RBL | C_RBL / C_BL |
|--------|---------------|------|------|------|------|------|------|-------|--------------|
| tt_27C_1v80 | 100.04 fC | 1.011 | 1.009 | 1.005 | 1.011 | 1.009 | 107.13 fF | 214.76 fF | 2.0046 |
| ss_n40C_1v50 | 82.05 fC | 1.004 | 1.002 | 0.999 | 1.005 | 1.004 | 111.18 fF | 222.91 fF | 2.0049 |
| ff_105C_1v95 | 109.30 fC | 1.017 | 1.015 | 1.010 | 1.016 | 1.012 | 101.83 fF | 204.15 fF | 2.0047 |
| sf_n40C_1v50 | 82.69 fC | 1.008 | 1.006 | 1.003 | 1.008 | 1.006 | 100.37 fF | 201.31 fF | 2.0056 |
| fs_105C_1v95 | 108.62 fC | 1.013 | 1.011 | 1.006 | 1.013 | 1.009 | 110.42 fF | 221.33 fF | 2.0043 |

Both testbenches give the same figures at half their step (1 ps against 2 ps) to four digits, the RBL row at all five corners and the wordline charge at ff_105C_1v95. The row holds 1.94 to 2.06 and fails at 1.012 to 1.014 when the via that joins the second slice's BL track to RBL is left out (`tests/cases/faults/replica_rbl_join_open.patch`).

## 4. Split at the bounding points

With the replica column simulated from its extraction in `signoff/kresram.toml` and `signoff/crossings.toml`, the read testbench gave the figures below at TRIM = 15 (`signoff sim signoff/kresram.toml read --corner NAME --at vdd=V`, or `signoff sim signoff/crossings.toml read --corner NAME` for a crossing). The figures before the change are those of the README's clean-clone run. Each run held 2.87 GB at its peak.

| Corner, supply | Split, drawn replica column | Split before | Clock to Q | Wordlines after SAE | CPU time |
|----------------|-----------------------------|--------------|------------|---------------------|----------|
| fs_105C_1v95, 1.5 V | 110.2 mV to 110.6 mV | 117.2 mV to 117.6 mV | 2.64 ns | 98.8 ps | 210 s |
| ff_105C_1v95, 1.5 V | 107.8 mV to 108.1 mV | 118.4 mV to 118.7 mV | 2.21 ns | 79.6 ps | 254 s |
| ff_105C_1v50_high_rc (crossing) | 106.4 mV to 106.7 mV | 116.1 mV (lowest crossing) | 2.25 ns | 80.4 ps | 194 s |
| fs_105C_1v50_low_rc (crossing) | 111.3 mV to 111.6 mV | | 2.62 ns | 98.5 ps | 254 s |
| sf_n40C_1v50, 1.95 V | 163.2 mV to 163.9 mV | 196.4 mV to 197.6 mV | 1.65 ns | 40.1 ps | 244 s |
| ss_n40C_1v50, 1.95 V | 164.1 mV to 164.8 mV | 189.0 mV to 190.0 mV | 1.84 ns | 56.1 ps | 280 s |
| sf_n40C_1v95_high_rc (crossing) | 163.3 mV to 164.0 mV | 196.1 mV (highest crossing) | 1.66 ns | 41.4 ps | 283 s |

Every point run stays inside the 105 mV to 205 mV that the design keeps, but the low end now lies at ff, 105 C, 1.5 V with high capacitance, 1.4 mV above 105 mV, and the high end at ss_n40C_1v50, 1.95 V. The ratio of the high end to the low end falls from 1.70 to 1.55. The split has not been centred again, and the other locked points were not run. The macro testbench at tt_27C_1v80 (`signoff sim signoff/kresram.toml macro --corner tt_27C_1v80`) read all 256 bits right at 1.8 V and at 1.35 V and drew 283.4 uA at 1.8 V against 286.8 uA before, in 1230 s of CPU for both supplies at 2.86 GB. Note that the read testbench at 1.95 V prints a bitline slew of 0.927 mV/ps at sf_n40C_1v50, which the bitline_slew row does not judge, since that row holds at 1.5 V alone.

## 5. Segment loads of the schematic replica column

The schematic replica column that the drawn one replaces carried each segment's dummies as one gate of the summed width with source and drain at VSS, and 25.0 fF of estimated wire. Put through the same wordline charge testbench in place of the drawn replica column, its segments carried 1.17 to 1.42 times a data wordline's charge (RWL0 1.330 to 1.417, RWL4 1.174 to 1.220 over the five corners), because a dummy at VSS inverts fully while half the access gates of a data row never invert. The replica wordline therefore rose later than the data wordline, by most at sf_n40C_1v50, where the segment drivers' PMOS is slowest. The drawn segments carry 1.00 to 1.02 times a data wordline's charge, so RBL starts to fall sooner and SAE fires earlier, which is consistent with the lower split of section 4 and with its larger fall at sf_n40C_1v50. To measure that share, the read testbench was run outside CI at sf_n40C_1v50, 1.95 V on the extracted replica column with every dummy gate's source and drain moved to VSS, which gives each segment the schematic's dummies. It gave 191.0 mV to 191.8 mV against 163.2 mV to 163.9 mV as drawn, so the dummies' bias accounts for about 28 mV of the 33 mV fall there (293 s of CPU, 2.87 GB).

RBL also moved. Over the same half-supply swing the schematic replica column with its estimated wire gave 1.941 to 1.953 times BL (bitline_cap at tt_27C_1v80, sf_n40C_1v50 and fs_105C_1v95, outside CI). Its single precharge had both sides on RBL, so it lacked the junctions of the two equalizers that now join RBL to VDD. The two drawn slices give 2.004 to 2.006, which by itself would raise the split by about 3 %.
