# kresram

kresram is a 16-word by 16-bit single-port synchronous SRAM hard macro in SKY130, the scratchpad of a radiation-tolerant payload processor. Each row of the array is one word, so every access reads or writes all 16 columns. The bitcell is a 6T cell of nfet_01v8 and pfet_01v8 with a kit MIM capacitor between its storage nodes, which raises the critical charge without strengthening the pull-up. Sense enable comes from a replica bitline whose discharge is set by a 4-bit trim code.

Every block is a transistor-level circuit on the kit under PDK_ROOT. Leaf cells are xschem schematics in `xschem/`, and the levels above them are hand-written SPICE in `spice/`. The column slice (16 bitcells, bitline load, precharge, write driver and sense amplifier), the replica column and the row decoder are drawn in Magic Tcl in `layout/`, and their extracted netlists take the place of their schematics in every macro testbench. The kit standard cells of control and replica timing are simulated from the kit's own layouts of those cells, extracted, since the kit's SPICE netlists give them no junction areas and no wiring.

## 1. Block diagram

The macro is built as shown below. The CEN, WEN, address and data inputs pass through the project's own input latch (in_latch), a clocked inverter with a keeper. The 22 latches share one two-phase gate, so no latch buffers its own clock, and they are transparent only while CLK is low and the wordlines are off. The rest of control and replica timing is kit standard cells.

```
   A[3:0] WEN D[15:0] CEN                                   TRIM[3:0]
        |                                                       |
   [ control: input latches, ACT, PCB, WDE, WLEN, RWLEN ]       |
        |            |        ^ DONE, WLRDB                     |
   [ row_decoder ]   |   [ replica_timing: detector, SAE,  ] <--+--- RBL
   2 x 2:4 predecode |   [ lead copy for the data wordline ]    |
   16 wl_driver      |              |                      [ replica_column ]
        | WL[15:0]   |              | SAE                  16 replica cells,
   +----+------------+--------------+---+                  segments 1,1,2,4,8,
   | 16 column slices: 16 bitcells,     |                  RBL load, precharge
   | bitline_load, precharge,           |
   | write_driver, sense_amp            |
   +----+-------------------------------+
        | S, SB
   [ 16 out_latch ] --> Q[15:0]
```

| Block | View | File |
|-------|------|------|
| bitcell, replica_cell, bitline_load, precharge, write_driver, sense_amp, out_latch, predecoder, wl_driver, replica_timing, control, in_latch | xschem | `xschem/NAME.sch` (in_latch also has `xschem/in_latch.sym`, placed in control) |
| column, replica_column, replica_path, row_decoder, kresram | SPICE | `spice/NAME.spice` |
| column slice, replica column and row decoder, drawn | Magic Tcl | `layout/column.tcl`, `layout/replica_column.tcl` and `layout/row_decoder.tcl`, which draw and place the cells of `layout/NAME.tcl` |

## 2. Ports

The macro has the following ports.

| Port | Direction | Width | Function |
|------|-----------|-------|----------|
| CLK | input | 1 | Rising edge starts a cycle, low phase precharges |
| CEN | input | 1 | Chip enable, active low |
| WEN | input | 1 | Write enable, active low |
| A | input | 4 | Word address |
| D | input | 16 | Write data |
| Q | output | 16 | Read data, held until the next read |
| TRIM | input | 4 | Replica cell count less one, static while CLK is high |
| VDD, VSS | supply | | 1.5 V to 1.95 V |

Every timing testbench takes the trim code from `benches/kept_trim.inc`, which holds TRIM = 15 (16 replica cells), the code at which the split holds its limits at every corner, supply end and crossing. It is also the code that the BIST keeps on a nominal die: `rtl/kept_code.svh`, derived from the model's splits by `python/kresram/kept_code.py`, holds FLOOR_CODE = 15 and CEIL_CODE = 13. A die that needs one or two codes more margin keeps TRIM = 14 or 13 unflagged, and `benches/read_ceil.sp` runs the read testbench at TRIM = 13 (`benches/ceil_trim.inc`) where the model puts its split highest (datasheet, section 4).

## 3. Results

The figures below come from one run of `.ci/run` on a clean clone of commit be5c09c on this machine, with an empty HOME, which ran the seven configurations, ended each with SIGNOFF PASS and exited 0 (section 7). Every figure of the six configurations other than sense_mismatch is the same as in the run on commit d6e7dc0, whose circuits and their testbenches are the same, and the clean-clone run on commit 1959a30 gave every figure of all seven again, with the model's bench at the locked corners split in two. The column slice, the replica column and the row decoder are simulated from their extracted netlists in every macro testbench, and the kit standard cells of control and replica timing from the kit's layouts of those cells, extracted (`make views`). Every timing figure is at TRIM = 15 but the read at CEIL_CODE. A figure is marked extracted where the drawn blocks were simulated as their extracted netlists, and schematic where the testbench holds leaf cells alone.

| Row | Limit | Worst figure | Where | View | Status |
|-----|-------|--------------|-------|------|--------|
| Clock to Q, 1.5 V | at most 5 ns | 4.22 ns | ss_n40C_1v50 | extracted | met |
| Bitline split at SAE | 90 mV to 220 mV (105 mV to 205 mV for the kept code) | 108.2 mV and 172.4 mV | fs_105C_1v95 at 1.5 V and sf_n40C_1v50 at 1.95 V | extracted | met |
| Bitline split and words under mismatch, near and far rows both ways, 20 samples, TRIM = 15, 1.5 V (sense_mismatch.toml) | at least 90 mV, no word wrong | 105.43 mV and 0 words | sf_n40C_1v50 | extracted | met |
| Wordlines after SAE | at most 150 ps | 106.0 ps | fs_105C_1v95 at 1.5 V | extracted | met |
| Bitline slope at SAE, 1.5 V | at most 0.8 mV/ps | 0.533 mV/ps | sf_n40C_1v50 | extracted | met |
| Precharge after a write or a read | at most 4.15 ns | 3.76 ns (after a write) | ss_n40C_1v50 at 1.5 V | extracted | met |
| Supply current, 50 MHz, 1.8 V, the macro testbench's data (datasheet, section 5; also the project's row supply_current_kit_layouts) | at most 300 uA | 298.45 uA | tt_27C_1v80 | extracted | met |
| Macro pattern, bits right | 256 | 256 | every corner, and 1.35 V at tt | extracted | met |
| Sense offset sigma, 30 samples | at most 15 mV | 7.35 mV (7.32 mV in column.toml) | tt_27C_1v80 | extracted | met |
| Model split against the extracted column, worst of 16 codes | at most 15 mV | 13.95 mV (sf_n40C_1v50, code 7), 10.89 mV (ss_n40C_1v50), 8.31 mV (ff_105C_1v95), 8.03 mV (fs_105C_1v95), 7.85 mV (tt_27C_1v80) | five corners | model against extracted | met |
| Model split where CEIL_CODE is set (crossings) | at most 15 mV | 8.53 mV | sf_n40C_1v95 | model against extracted | met |
| Bitline split at CEIL_CODE, TRIM = 13 (crossings) | 90 mV to 220 mV | 194.1 mV to 195.0 mV | sf_n40C_1v95 | extracted | met |
| RBL charge against twice BL's (replica_column.toml) | 1.94 to 2.06 | 2.002 to 2.004 | five corners | extracted | met |
| Wordline rise at the driver (row_decoder.toml) | at most 385 ps | 353.5 ps (WLDUM) | ss_n40C_1v50 | extracted | met |
| Far-end wordline rise at column 15 (core.toml) | at most 265 ps | 244.4 ps | ss_n40C_1v50 | extracted | met |

The read testbench gave the figures below in the same run, at CLK high 5.3 ns and low 5.4 ns. Each range covers the three reads at that point, and each precharge figure is the slower of the two cycles of its kind.

| Corner | Clock to Q at 1.5 V (ns) | Split at 1.5 V (mV) | Split at 1.95 V (mV) | Write done at 1.5 V (ns) | Precharge after a write, 1.5 V (ns) | Precharge after a read, 1.5 V (ns) |
|--------|--------------------------|---------------------|----------------------|--------------------------|-------------------------------------|------------------------------------|
| tt_27C_1v80 | 3.03 | 126.4 to 127.1 | 155.2 to 155.9 | 2.87 | 2.84 | 2.08 |
| ss_n40C_1v50 | 4.22 | 126.6 to 127.8 | 161.0 to 162.0 | 4.10 | 3.76 | 2.88 |
| ff_105C_1v95 | 2.41 | 110.8 to 111.5 | 139.6 to 140.2 | 2.29 | 2.28 | 1.67 |
| sf_n40C_1v50 | 3.76 | 128.5 to 130.0 | 171.5 to 172.4 | 3.52 | 3.41 | 2.67 |
| fs_105C_1v95 | 2.90 | 108.2 to 108.7 | 135.7 to 136.1 | 2.89 | 2.68 | 1.91 |

The split holds 105 mV to 205 mV at every locked point. At the crossings of `signoff/crossings.toml` the read testbench gave 109.0 mV (fs, 105 C, 1.5 V, low capacitance) to 171.7 mV (sf, -40 C, 1.95 V, high capacitance), and clock to Q of at most 2.88 ns, in the same run. Against the run on commit 3b31ff7, before the sense timing's chains were enlarged against mismatch, the split rose from 108.8 mV to 128.5 mV at sf_n40C_1v50, 1.5 V, fell by 1 % to 9 % at the other points at 1.5 V and by up to 8 % at 1.95 V, and clock to Q moved by at most 20 ps (design note on the sense timing). The read bitline falls to at least 1.388 V while its wordline is on and to 1.246 V in the sense amplifier's reset after it, at 1.5 V.

The supply current is 298.45 uA, 3.37 uA more than before the sense timing's chains were enlarged (design note on the sense timing), and the macro pattern drew 235.3 uA to 357.4 uA at the other corners, which the specification does not limit. With CEN high and CLK held low the macro draws 92.8 nA at tt_27C_1v80, 1.8 V, 22.9 nA to 21.7 uA over the locked corners (datasheet, section 5). With the kit cells simulated from the kit's plain netlists, which carry no junction areas or wiring, the earlier design drew 289.95 uA, and the same design drew 309.74 uA once they were extracted. The 22 kit input latches, each of which buffered its own gate, were replaced by the project's in_latch on a shared two-phase gate, and the PCB and write paths were shortened to bring precharge after a write back inside its row (design note on the supply current). The macro testbench prints each block's charge in a read and a write. The 250 uA aimed for is not reached: most of the current is the periphery's clocked nets, the replica path and the written bitlines with their bitline load, and the cuts that would reach it move the read timing or need the column redrawn. With mismatch off the sense offset is 0.20 mV to 0.54 mV at the five locked corners (design note on the sense offset). The rows that this pass did not touch (read SNM, write margin, Qcrit, the BIST) are in the datasheet from the same run.

## 4. Layout

Three blocks are drawn, each in the array's 124.0 um height, and the array core places them by abutment with no routing: the row decoder on the left, the 16 column slices, and the replica column beside column 15. The pictures below are written by `make png` (`tools/layout_png.py`).

| Block | Size | Content |
|-------|------|---------|
| column | 5.0 um x 124.0 um (620 um2) | 16 bitcells, bitline load, precharge, write driver, sense amplifier |
| replica_column | 15.8 um x 124.0 um (1959.2 um2) | two replica slices joined on RBL, and a strip with each trim segment's dummy access gates and wire |
| row_decoder | 25.4 um x 124.0 um (3152.8 um2) | two 2:4 predecoders, 16 wordline drivers in the 4.25 um rows, the dummy wordline driver and its load |
| core | 121.2 um x 125.6 um (15,222.7 um2) | the row decoder, 16 column slices and the replica column abutted, with VDD and VSS straps on met3 above the array |

One bitcell is 5.0 um by 4.25 um (21.25 um2). From the bottom, the slice holds the sense amplifier (12.75 um), the write driver (12.25 um), the bitline load (24.3 um), the precharge (6.0 um), a 0.7 um spacer and the 16 bitcells, with odd rows mirrored. VSS, BL, VDD and BLB run the whole height on met2 at x = 0, 1.25, 2.5 and 3.75 um (VSS shared with the next column at x = 5.0 um), each cell's MIM sits on met3 and met4 over it, and the bitline load's MIM uses met4 and met5. D crosses the sense amplifier on met3 on the column's axis, midway between the two latch nodes (design note on the sense offset). The bitcell's access devices are 0.42 um wide and 0.60 um long and its pull-ups 0.42 um by 0.45 um, drawn with the wordline strap raised to clear the longer access gate.

The replica column is a variant of the slice with the same devices, whose wordline, WDE and SAE straps stop inside each edge (design note on the drawn replica column). Its five segment drivers stay schematic in `spice/replica_path.spice`, the level that the macro instantiates. The row decoder's driver outputs land on each row's wordline strap at x = 0 (design note on the drawn row decoder).

| Column slice | Replica column | Row decoder |
|--------------|----------------|-------------|
| ![Column slice](doc/column_layout.png) | ![Replica column](doc/replica_column_layout.png) | ![Row decoder](doc/row_decoder_layout.png) |

The core keeps the column's frame, so column k starts at x = 5k um, the row decoder lies from x = -25.4 um to 0 and the replica column from 80.0 um to 95.8 um. The blocks join VDD only through the core's two met3 straps at the top, which every block's supply tracks reach on met2. Its LVS over every abutment, run in `signoff/core.toml`, found no wordline, PCB, WDE or SAE strap joined across an edge (design note on the array core). The macro testbenches still simulate the three blocks from their own extractions, and the core's extraction serves its own configuration alone.

![Array core](doc/core_layout.png)

`make layout` runs each block's script in Magic (the slice's floorplan constants are in `layout/floorplan.tcl`), and `make extract` runs `signoff extract` on each block's configuration, which writes `build/extracted/NAME.spice`. The extraction gives BL 28.88 fF of wire, each wordline 1.56 fF per column, RBL 58.3 fF and WLEN 22.5 fF.

## 5. Use

The project needs these tools on the machine: the `signoff` sign-off command, ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under FLOW_HOME, the SKY130 kit under PDK_ROOT (sky130A), GNU make and Python 3.11 with venv. The Makefile makes `build/venv` with numpy, scipy, pytest and matplotlib, and every Python step runs in it. `signoff` judges the project's own benches against the locked limits in `signoff/kresram.limits.toml`. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which holds every row not met and every part of the specification not built yet.

Two commands set everything up and run:

| Command | What it does |
|---------|--------------|
| `make run CORNER=tt_27C_1v80` | Makes the Python environment, netlists the cells, draws and extracts the drawn blocks, runs the macro pattern at one corner and prints every word written and read (11 minutes on the clean clone of commit 97d05d3 after its CI run, 256 of 256 bits right at tt_27C_1v80) |
| `make test` | Does the same set-up, runs pytest, runs `signoff run` whole on each configuration in `signoff/` side by side, and prints `signoff/pending` |

CI runs `.ci/run`, which installs the Debian packages that it needs and then calls `make test`. Each whole-macro run holds about 2.9 GB, so on a 24 GB machine `make run` must not run while `make test` does. Tried together, the kernel ended the macro run of `make run`. An unknown corner or a missing kit stops `make run` with a message before anything is written.

## 6. Testbenches

Each testbench is a plain ngspice deck in `benches/`, and each block run of the split model a plain deck in `benches/model/`. The macro and read testbenches feed every input through kit buffers, load each Q with 20 fF, and change A, D and WEN 1 ns after the rising edge, while CLK is high.

| Testbench | Circuit | Figures |
|-----------|---------|---------|
| bitcell_snm | one bitcell, butterfly from two DC sweeps, 45-degree method in `python/kresram/butterfly.py` | read_snm_mv |
| bitcell_write | one bitcell, bisection on the bitline level where the stored high node loses its state | write_margin_mv, write_time_ps |
| bitcell_qcrit | one bitcell in hold, double-exponential strikes with tr = 5 ps and tf = 20, 50, 100 and 200 ps on each node high and low, bisection to 1 % | qcrit_fc and each node's own |
| sense_offset | column with its sense amplifier fired on a bisected bitline difference | offset_mv |
| read | whole macro at CLK high 5.3 ns and low 5.4 ns, under the least cycle (datasheet, section 5), row 0 and row 15 each read against 15 rows of opposite data, 0.02 ns step (0.1 ns while idle) | clk_to_q_ns, split_mv, write_done_ns, precharge_write_ns, precharge_read_ns, wl_after_sae_ps, slew_mv_per_ps, bl_low_v, bl_reset_v |
| read_mismatch | the read testbench's circuit and step with the kit's mismatch on every device, at TRIM = 15 and 1.5 V, reading row 0 (0x5555 against 15 rows of 0xAAAA) and then row 15 (0xAAAA) with no writes, and a source whose breakpoints hold the first steps short (`signoff/sense_mismatch.toml`) | wrong_words and the read testbench's read figures |
| macro | whole macro, in the testbench's copy of the top level with a 1 mohm meter on each block's VDD (`python/kresram/metered_top.py`), eight words in both polarities at 50 MHz, each read three writes after its own write, then CEN high with CLK held low and then high, 0.1 ns step (2 ns while idle), gmin 1e-15 | correct_bits, idd_ua, each block's charge in one read and one write (q_read_array_fc and so on), idd_standby_na, idd_standby_clk_high_na |
| bitline_cap | extracted column and replica column as at sensing, BL and RBL pulled from VDD to half the supply by a source whose charge is integrated (`signoff/replica_column.toml`, row rbl_charge) | c_bl_ff, c_rbl_ff, ratio |
| wordline_charge | extracted column and replica column, WL3 and each replica segment raised in turn (`benches/extra_runs.toml`) | wordline_fc, segment0 to segment4 |
| wordline_rise | extracted row decoder, each row selected in turn through kit buffers, every wordline carrying the dummy wordline's load (`signoff/row_decoder.toml`, row wordline_rise) | rise_ps |
| wordline_far | extracted array core, each row read in turn through kit buffers, taken at column 15 (`signoff/core.toml`, row wordline_far) | rise_ps, dummy_rise_ps |
| model_split | command (`python/kresram/model_split.py --own-supply`) running the decks in `benches/model/`: block simulations for the split model at the corner's own supply, then the macro reading row 0 once at each code, TRIM stepped between reads and CLK high until 1.2 times the model's SAE plus 0.4 ns | split_error_mv, and a line for each code |
| model_ends | the same model without the reference, at the supply ends other than the corner's own (`--other-ends`), for the kept-code rule | model_codes |
| model_corners | the same model without the reference, at both supply ends of each crossing (`signoff/crossings.toml`, `--model-only`) | model_codes |
| model_split (crossings) | the same comparison at sf_n40C_1v95, where CEIL_CODE is set | split_error_mv |
| read_ceil (crossings) | the read testbench at CEIL_CODE (TRIM = 13) at sf_n40C_1v95 | split_mv and the read's other figures |
| bist_bench | command (`python/kresram/bist_bench.py`): dies drawn from the model at 1.5 V, the BIST run on each in Icarus against a behavioural macro | failures |
| bist_reset | Icarus, every BIST output checked for X or Z after reset | unknown_outputs |
| bist_flow | `flow/bist_flow.sh`, the stock flow for sky130hd to routing with slow and fast corners and a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns |

Probes, `.save` and `.ic` lines into the column name the extracted, flat nodes (`xdut.xcol0.xcell0_q`), and `tests/test_column_probes.py` checks that each one exists in `build/extracted/column.spice`. `signoff/crossings.toml` runs the bitcell testbenches and the read testbench at corners that cross the locked ones: sf at 105 C and fs at -40 C, and the MIM and resistor corners against the MOS corner, all inside the specified ranges. `signoff/sense_mismatch.toml` runs read_mismatch on 20 mismatch samples at sf_n40C_1v50, where the split is least, and holds every word right and the least split at 90 mV. A die that failed the BIST at TRIM = 15 would be kept at a slower code with a larger split, so the run has no 27 C corner (design note on the sense timing).

The macro pattern writes eight words to rows 0, 1, 2, 4, 8, 15, 7 and 11, which toggle every address bit, then the same rows with the complement. Every read returns a word that differs in at least 9 columns from the word written just before it and in at least 6 columns from every other stored word, so a dead or aliased decoder fails (`tests/test_pattern.py`).

The least CLK high time is the slower of read and write completion at the worst corner plus 30 %, and the least CLK low time the slower of precharge completion after a write and after a read (every bitline, RBL and sense output within 10 mV of VDD) plus 30 %. At ss_n40C_1v50 and 1.5 V Q settles 4.22 ns after CLK, the last written cell crosses half the supply 4.10 ns after it and the written bitlines are precharged 3.76 ns after CLK falls. The high time of 5.6 ns was set from 4.24 ns in the run on commit 3b31ff7 and still covers 1.3 times 4.22 ns, and the low time is 5.4 ns, a shortest cycle of 11.0 ns (design note on the cycle time). The read testbench runs at 5.3 ns high and 5.4 ns low, the least times before the kit cells were extracted, which leaves every completion less room.

The read testbench prints, for every read, the later of the selected data wordline's and the replica wordlines' fall after SAE (wl_after_sae_ps), the steepest fall of any read bitline before SAE (slew_mv_per_ps), the read bitline's lowest level while the wordline is on (bl_low_v) and its lowest level in the sense amplifier's reset after it (bl_reset_v), and for every cycle the precharge completion. kresram.toml holds the first at most 150 ps at both supply ends, the second at most 0.8 mV/ps at 1.5 V and the precharge completion at most 4.15 ns, as rows of the design's own. Every transient testbench that judges a row gives the same figures at half its step (design note on the time step).

Each drawn block and the array core have a configuration of kind analog with one row on that block alone, run with its DRC, LVS and planted layout fault. The rows are listed below.

| Configuration | Row | Limit | Planted fault |
|---------------|-----|-------|---------------|
| column.toml | sense-amplifier offset sigma, 30 samples | at most 15 mV (locked) | met2 tracks across the spacer drawn with no height (LVS) |
| replica_column.toml | RBL's charge against twice an extracted BL's, VDD to half the supply | 1.94 to 2.06 | second slice's BL not joined to RBL (rbl_charge) |
| row_decoder.toml | wordline rise at the driver, 10 % to 90 %, dummy wordline's load on every row | at most 385 ps, the schematic's 349.2 ps plus 10 % for the drawn wire | driver's far PMOS drain left off the output strap (wordline_rise, LVS) |
| core.toml | far-end wordline rise at column 15, 10 % to 90 %, every row | at most 265 ps, the schematic's 163.4 ps plus 55 % for the strap and 5 % for its resistance | replica segment bridges drawn from the strip's edge onto column 15's wordlines (LVS) |

## 7. Run times

The clean-clone run of `.ci/run` on commit 1959a30 (empty HOME, 8 cores) exited 0 in 112 min 20 s, against a target of 45 minutes. Every configuration ended SIGNOFF PASS, with all seven planted faults caught, and every figure equal to the run on be5c09c, which took 91 min 10 s. kresram ran with 5 parallel runs and crossings with 2, side by side, and the core followed the crossings with its three runs at once, while the column, replica column and row decoder configurations took the last core one after another and ended 21, 22 and 29 minutes after the run started. crossings ended after 92 minutes, the core after 99 and kresram after 100, and sense_mismatch then ran on 7 cores and ended after 112 minutes. The table below is from that run (`tools/run_times.py`, which times a command testbench from its command line to its log and takes the peak memory that each ngspice run prints with `rusage space`).

| Configuration | Testbench | Runs | CPU minutes | Per run | Peak memory (MB) |
|---------------|-----------|------|-------------|---------|------------------|
| kresram | model_split | 5 | 144.1 | 28.8 min | 2913 |
| kresram | macro | 6 | 122.7 | 20.5 min | 2932 |
| kresram | read | 10 | 75.4 | 7.5 min | 2910 |
| kresram | model_ends | 5 | 54.2 | 10.8 min | 2908 |
| kresram | sense_offset | 30 | 20.8 | 42 s | 408 |
| kresram | bist_bench | 1 | 10.0 | 10.0 min | 2908 |
| kresram | bitcell_write, bitcell_snm, bitcell_qcrit | 455 | 7.3 | 1.0 s | 40 |
| kresram | bist_flow, bist_reset | 2 | 2.2 | 1.1 min | - |
| sense_mismatch | read_mismatch | 20 | 78.8 | 3.9 min | 2906 |
| crossings | model_corners | 6 | 109.6 | 18.3 min | 2908 |
| crossings | model_split | 1 | 31.1 | 31.1 min | 2913 |
| crossings | read | 4 | 29.7 | 7.4 min | 2910 |
| crossings | read_ceil | 1 | 7.6 | 7.6 min | 2910 |
| crossings | bitcell_write, bitcell_snm, bitcell_qcrit | 62 | 0.9 | 0.9 s | 40 |
| column | sense_offset | 30 | 37.0 | 74 s | 408 |
| core | wordline_far | 3 | 18.3 | 6.1 min | 2258 |
| replica_column | bitline_cap | 5 | 1.3 | 16 s | 365 |
| row_decoder | wordline_rise | 3 | 5.5 | 1.8 min | 305 |

That is 757 CPU-minutes of testbenches, with the faults and the build on top, against 540 for the same runs on be5c09c. The machine was slower, and unevenly so. Set run by run against the run on be5c09c, the ngspice testbenches took 1.18 to 1.67 times as long in the first 90 minutes, the core's runs 1.08 to 1.17 times, and the 20 read_mismatch runs 0.93 to 1.14 times. Half an hour before the run, a single read run (tt_27C_1v80, 1.5 V) took 385 s of CPU beside at most two other runs, against 312 s beside seven other runs on be5c09c. The run on 83d990b (99 min 26 s) showed the same pattern against be5c09c, less strongly (1.0 to 1.27 times, and 0.88 to 0.98 for read_mismatch). The cause was not found. A second clean-clone run, on commit 8848927, which changed only documents, exited 0 in 100 min 29 s with every figure the same.

Most of the CPU time is in runs of the whole macro (macro, read, read_mismatch, read_ceil, the model's reference and its wordline run), each of which holds 2.9 GB because the kit's transistor subcircuits carry their model cards, copied for every instance. Eight of them at once would take 23 GB of the machine's 23 GB, so kresram and crossings take 5 and 2 parallel runs, and sense_mismatch, whose 20 runs are all of the whole macro, waits until both are done and then takes 7. A run of the extracted array core holds 2.3 GB, so the core's three runs wait for the crossings and then run beside kresram's five (21.6 GB). The leaf blocks' configurations, whose runs hold at most 0.41 GB, share the eighth core. The model's bench at the locked corners is split in two (model_split and model_ends, design note on the split model), so that none of kresram's commands comes near its 40-minute limit. kresram's own order still sets the length of the run: the macro testbench at 1.35 V starts only after the model's five runs, and ran from 72 to 92 minutes, and the planted faults, which start after every row, from 92 to 100. The 45-minute target is not met (`signoff/pending`, ci-time).

## 8. Documents

`doc/datasheet.md` is the macro's datasheet, and `make datasheet` writes its plots from the last sign-off run. `make kept-code` writes `rtl/kept_code.svh` from the model's splits of that run. `doc/design_review.rst` lists the findings against the plan and where each is covered. `doc/notes/` holds a short note for each design failure met, with its cause and fix.
