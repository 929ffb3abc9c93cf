# kresram

kresram is a 16-word by 16-bit single-port synchronous SRAM hard macro in SKY130, the scratchpad of a radiation-tolerant payload processor. Each row of the array is one word, so every access reads or writes all 16 columns. The bitcell is a 6T cell of nfet_01v8 and pfet_01v8 with a kit MIM capacitor between its storage nodes, which raises the critical charge without strengthening the pull-up. Sense enable comes from a replica bitline whose discharge is set by a 4-bit trim code.

Every block is a transistor-level circuit on the kit under PDK_ROOT. Leaf cells are xschem schematics in `xschem/`, and the levels above them are hand-written SPICE in `spice/`. The column slice (16 bitcells, bitline load, precharge, write driver and sense amplifier) is drawn in Magic Tcl in `layout/`, and its extracted netlist takes the place of the column schematic in every macro testbench.

## 1. Block diagram

The macro is built as shown below. The address, data and WEN latches are kit sky130_fd_sc_hd__dlxtn_1 cells that are transparent only while CLK is low and the wordlines are off.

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
| bitcell, replica_cell, bitline_load, precharge, write_driver, sense_amp, out_latch, predecoder, wl_driver, replica_timing, control | xschem | `xschem/NAME.sch` |
| column, replica_column, row_decoder, kresram | SPICE | `spice/NAME.spice` |
| column slice, drawn | Magic Tcl | `layout/column.tcl`, which places the cells of `layout/NAME.tcl` |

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

Every timing testbench takes the trim code from `benches/kept_trim.inc`, which holds TRIM = 15 (16 replica cells), the code at which the split holds its limits at every corner, supply end and crossing. It is also the code that the BIST keeps on a nominal die: FLOOR_CODE and CEIL_CODE in `rtl/kept_code.svh`, derived from the model by `python/kresram/kept_code.py`, are both 15 (datasheet, section 4).

## 3. Results

The figures below come from one run of `.ci/run` on a clean clone of commit 9d68451 on this machine, with an empty HOME, which ran the three configurations side by side. column.toml and crossings.toml ended SIGNOFF PASS. kresram.toml failed only on its faults check, because the planted BIST fault could not fail bist_bench while bist_bench already failed; every other failure was a pending row. The model and the kept codes changed after that run, so the rows of the model and the BIST below come from later runs, each named in its row. With those kept codes the planted BIST fault, applied by hand to a copy of commit 3919281, gave 6 failures in bist_bench against 0 without it (`signoff sim signoff/kresram.toml bist_bench --corner tt_27C_1v80` in each). The datasheet (`doc/datasheet.md`) gives every row at every corner from the same runs. Every timing figure is at TRIM = 15. A figure is marked extracted where the column slice was simulated as its extracted netlist, and schematic where the testbench holds leaf cells alone.

| Row | Limit | Worst figure | Where | View | Status |
|-----|-------|--------------|-------|------|--------|
| Clock to Q, 1.5 V | at most 5 ns | 3.28 ns | ss_n40C_1v50 | extracted | met |
| Read SNM, 1.5 V, mean minus 3 sigma of 30 | at least 70 mV | 182.6 mV | sf_n40C_1v50 | schematic | met |
| Write margin, mean minus 3 sigma of 30 | at least 200 mV | 332.2 mV | fs_105C_1v95 at 1.5 V | schematic | met |
| Bitline split at SAE | 90 mV to 220 mV | 101.8 mV and 211.2 mV | sf_n40C_1v50 at 1.5 V and at 1.95 V | extracted | met |
| Sense offset sigma, 30 samples | at most 15 mV | 8.24 mV | tt_27C_1v80 | extracted | met |
| Least Qcrit, 1.5 V | at least 8 fC (stretch 12 fC) | 17.08 fC | ff_105C_1v95 | schematic | met |
| Supply current, 50 MHz, 1.8 V | at most 300 uA | 287.5 uA | tt_27C_1v80 | extracted | met |
| Macro pattern, bits right | 256 | 256 | every corner, and tt at 1.35 V | extracted | met |
| Column slice alone: DRC, LVS, sense offset sigma | zero, match, at most 15 mV | clean, match, 8.23 mV | tt_27C_1v80 | extracted | met |
| Crossings: read SNM and Qcrit at sf, 105 C, 1.5 V | at least 70 mV and 8 fC | 154.1 mV and 18.54 fC | crossings.toml | schematic | met |
| Crossings: write margin and write time at fs, -40 C, 1.5 V | at least 200 mV, at most 1 ns | 318.2 mV and 215 ps | crossings.toml | schematic | met |
| Crossings: split, capacitors and resistors against transistors | 90 mV to 220 mV | 124.4 mV and 214.1 mV | ff, 105 C, 1.5 V, high, and sf, -40 C, 1.95 V, high | extracted | met |
| Crossings: clock to Q at 1.5 V | at most 5 ns | 2.30 ns | fs, 105 C, low | extracted | met |
| Model split against the extracted column, worst of 16 codes | at most 15 mV | 26.4 mV (14.4 mV at tt, 9.0 mV at ss), `signoff sim` on commit 1001dc8 | sf_n40C_1v50 | model against extracted | open at sf, fs and ff, four recorded attempts |
| BIST bench, failed checks | 0 | 0 (the nominal die keeps code 15), `signoff sim` on commit 3919281 | tt, 1.5 V | model and logic | met |
| BIST reset, unknown outputs | 0 | 0, `signoff sim` on commit 3919281 | Icarus | logic | met |
| BIST routed: violations, setup and hold slack | 0, at least 0 ns, at least 0 ns | 0, 3.65 ns, 0.136 ns, `signoff sim` on commit 3919281 | slow and fast, 5 % derate | flow | met |
| Upset cross section per bit at 1.83 and 60 MeV.cm2/mg | | 0.0025 to 0.083 um2, 1.08 to 1.09 um2 | five corners | model | reported |

The read testbench gave the figures below in the same run. The lowest split at each point is the read of row 15 that follows a read.

| Corner | Clock to Q at 1.5 V (ns) | Split at 1.5 V (mV) | Split at 1.95 V (mV) |
|--------|--------------------------|---------------------|----------------------|
| tt_27C_1v80 | 2.36 | 145 to 147 | 178 to 180 |
| ss_n40C_1v50 | 3.28 | 121 to 126 | 182 to 186 |
| ff_105C_1v95 | 1.90 | 124 to 130 | 171 to 177 |
| sf_n40C_1v50 | 2.87 | 102 to 134 | 207 to 211 |
| fs_105C_1v95 | 2.32 | 123 to 128 | 158 to 161 |

The split holds the specification's window with 11.8 mV to spare at the bottom and 8.8 mV at the top. It does not hold the 105 mV to 205 mV that the trim search needs for the model's 15 mV agreement, so the item kept-code stays in `signoff/pending` (design note on the bitline split over corners). The supply current rose from 235.3 uA on the schematic to 287.5 uA, mostly from the extracted wire on SAE, WDE and the wordlines and the larger SAE driver.

The charge run `signoff sim benches/extra_runs.toml bitline_cap` gave the effective capacitances below. BL is pulled down by 0.25 V and RBL to half the supply, each from VDD at the corner's own supply.

| Corner | C_BL (fF) | C_RBL (fF) | C_RBL / C_BL |
|--------|-----------|------------|--------------|
| tt_27C_1v80 | 109.8 | 210.1 | 1.91 |
| ss_n40C_1v50 | 118.1 | 219.7 | 1.86 |
| ff_105C_1v95 | 98.1 | 199.0 | 2.03 |
| sf_n40C_1v50 | 107.9 | 198.0 | 1.83 |
| fs_105C_1v95 | 111.0 | 216.9 | 1.95 |

Each block's shortest testbench was also run once at every corner of `signoff/crossings.toml` (design note on the crossings). Nothing failed, and the sense amplifier of the extracted column resolved at each with a systematic offset of 4.6 mV to 7.9 mV.

A separate run of `benches/power_up.sp` ramps VDD from 0 V to 1.8 V in 1 us with CLK low and every input low. The highest voltage on any wordline, the dummy wordline or the replica wordline during the ramp was 142.5 mV with the extracted column (`signoff sim benches/extra_runs.toml power_up --corner tt_27C_1v80`), against 80.5 mV on the first cut's schematic, and far below the access devices' threshold.

## 4. Layout

The column slice is 5.0 um wide and 124.0 um tall (620 um2), and one bitcell is 5.0 um by 4.25 um (21.25 um2). From the bottom, the slice holds the sense amplifier (12.75 um), the write driver (12.25 um), the bitline load (24.3 um), the precharge (6.0 um), a 0.7 um spacer and the 16 bitcells, with odd rows mirrored. VSS, BL, VDD and BLB run the whole height on met2 at x = 0, 1.25, 2.5 and 3.75 um (VSS shared with the next column at x = 5.0 um), each cell's MIM sits on met3 and met4 over it, and the bitline load's MIM uses met4 and met5. The picture below is written by `make png` (`tools/layout_png.py`).

![Column slice](doc/column_layout.png)

`make layout` runs `layout/column.tcl` in Magic, and `make extract` runs `signoff extract signoff/column.toml column`, which writes `build/extracted/column.spice`. `python/kresram/extracted_loads.py` then takes twice the capacitance on BL and 16 times the wordline's for the replica column (`build/spice/rbl_wire.inc`). The extraction gives BL 28.85 fF of wire and each wordline 1.56 fF per column. The bitcell's access devices are 0.42 um wide and 0.60 um long and its pull-ups 0.42 um by 0.45 um, drawn in the same 5.0 um by 4.25 um cell with the wordline strap raised to clear the longer access gate.

## 5. Use

The project needs these tools on the machine: the `signoff` sign-off command, ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under FLOW_HOME, the SKY130 kit under PDK_ROOT (sky130A), GNU make and Python 3.11 with venv. The Makefile makes `build/venv` with numpy, scipy, pytest and matplotlib, and every Python step runs in it. `signoff` judges the project's own benches against the locked limits in `signoff/kresram.limits.toml`. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which holds every row not met and every part of the specification not built yet.

Two commands set everything up and run:

| Command | What it does |
|---------|--------------|
| `make run CORNER=tt_27C_1v80` | Makes the Python environment, netlists the cells, draws and extracts the column, runs the macro pattern at one corner and prints every word written and read (about 10 minutes) |
| `make test` | Does the same set-up, runs pytest, runs `signoff run` whole on each configuration in `signoff/` side by side, and prints `signoff/pending` |

CI runs `.ci/run`, which installs the Debian packages that it needs and then calls `make test`. Each whole-macro run holds about 2.4 GB, so on a 24 GB machine `make run` must not run while `make test` does. Tried together, the kernel ended the macro run of `make run`. An unknown corner or a missing kit stops `make run` with a message before anything is written.

## 6. Testbenches

Each testbench is a plain ngspice deck in `benches/`. The macro and read testbenches feed every input through kit buffers, load each Q with 20 fF, and change A, D and WEN 1 ns after the rising edge, while CLK is high.

| Testbench | Circuit | Figures |
|-----------|---------|---------|
| bitcell_snm | one bitcell, butterfly from two DC sweeps, 45-degree method in `python/kresram/butterfly.py` | read_snm_mv |
| bitcell_write | one bitcell, bisection on the bitline level where the stored high node loses its state | write_margin_mv, write_time_ps |
| bitcell_qcrit | one bitcell in hold, double-exponential strikes with tr = 5 ps and tf = 20, 50, 100 and 200 ps on each node high and low, bisection to 1 % | qcrit_fc and each node's own |
| sense_offset | column with its sense amplifier fired on a bisected bitline difference | offset_mv |
| read | whole macro at the least CLK high time (5.3 ns), row 0 and row 15 each read against 15 rows of opposite data, 0.02 ns step | clk_to_q_ns, split_mv, write_done_ns, wl_after_sae_ps, slew_mv_per_ps, bl_low_v |
| macro | whole macro, eight words in both polarities at 50 MHz, each read three writes after its own write, 0.1 ns step | correct_bits, idd_ua |
| bitline_cap | column and replica column as at sensing, BL and RBL pulled down over their swings by a source whose charge is integrated (`benches/extra_runs.toml`) | c_bl_ff, c_rbl_ff, ratio |
| model_split | command (`python/kresram/model_split.py`): block simulations for the split model at both supply ends, then the macro reading row 0 once at each code, TRIM stepped between reads | split_error_mv, and a line for each code |
| model_corners | the same model without the reference, at the crossings (`signoff/crossings.toml`) | model_codes |
| bist_bench | command (`python/kresram/bist_bench.py`): dies drawn from the model at 1.5 V, the BIST run on each in Icarus against a behavioural macro | failures |
| bist_reset | Icarus, every BIST output checked for X or Z after reset | unknown_outputs |
| bist_flow | `flow/bist_flow.sh`, the stock flow for sky130hd to routing with slow and fast corners and a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns |

Probes, `.save` and `.ic` lines into the column name the extracted, flat nodes (`xdut.xcol0.xcell0_q`), and `tests/test_column_probes.py` checks that each one exists in `build/extracted/column.spice`. `signoff/crossings.toml` runs the bitcell testbenches and the read testbench at corners that cross the locked ones: sf at 105 C and fs at -40 C, and the MIM and resistor corners against the MOS corner, all inside the specified ranges.

The macro pattern writes eight words to rows 0, 1, 2, 4, 8, 15, 7 and 11, which toggle every address bit, then the same rows with the complement. Every read returns a word that differs in at least 9 columns from the word written just before it and in at least 6 columns from every other stored word, so a dead or aliased decoder fails (`tests/test_pattern.py`).

The least CLK high time is the slower of read and write completion at the worst corner plus 30 %. The converged read testbench at 1.5 V gave at most 3.81 ns from CLK to Q and 4.08 ns from CLK to the last written cell, both at ss_n40C_1v50 (`signoff sim signoff/kresram.toml read` on commit 3e6c04a), so the least CLK high time is 1.3 x 4.08 ns, taken as 5.3 ns. The longer access device slows the write, so write completion now sets it.

The read testbench prints, for every read, the later of the selected data wordline's and the replica wordlines' fall after SAE (wl_after_sae_ps), the steepest fall of any read bitline before SAE (slew_mv_per_ps) and the read bitline's lowest level (bl_low_v). kresram.toml holds the first at most 150 ps at both supply ends and the second at most 0.8 mV/ps at 1.5 V, as rows of the design's own. Every transient testbench that judges a row gives the same figures at half its step (design note on the time step).

## 7. Run times

The run of `.ci/run` in section 3 took about 44 minutes of wall time on 8 cores, over the 30-minute target, because the five model_split runs (each a macro read at 16 codes and the block simulations at two or three supplies, 9 to 12 minutes) and the six model runs at the crossings came on top of the macro runs. Since commit 1001dc8 the model's block simulations are longer (detector and sense runs at eight and two codes, wordlines from two reads at a 0.01 ns step) and the reference runs at 0.02 ns: run by `signoff sim`, seven at once on 8 cores, model_split took 19 minutes at each locked corner (24 minutes at tt_27C_1v80, which builds the model at three supplies) and model_corners 9 to 11 minutes at each crossing, so CI grows further past its target. The table below is from the earlier run on commit e8c1f31, which took 14 min 9 s. The three configurations ran side by side, kresram.toml on 6 cores and the other two on one each, and `tools/run_times.py` counts each run's time from its folder as below. A run's time includes waiting for a core, so the sense_offset runs of column.toml, which shared the machine with six macro runs, show about twice their own time.

| Configuration | Testbench | Runs | CPU minutes | Per run |
|---------------|-----------|------|-------------|---------|
| kresram | macro | 6 | 52.8 | 8.8 min |
| kresram | read | 10 | 14.9 | 1.5 min |
| kresram | sense_offset | 30 | 5.8 | 12 s |
| kresram | bitcell_write | 300 | 2.6 | 0.5 s |
| kresram | bitcell_snm | 150 | 1.3 | 0.5 s |
| kresram | bitcell_qcrit | 5 | 0.1 | 1 s |
| column | sense_offset | 30 | 11.4 | 23 s |
| crossings | read | 4 | 10.3 | 2.6 min |
| crossings | bitcell_write, bitcell_snm, bitcell_qcrit | 62 | 1.1 | 1 s |

That run was within its 30-minute target, and one whole-macro run is within its 10-minute target. The macro holds about 3,000 kit MOS instances, and each one carries its own copy of the kit's binned models, so a run holds about 2.4 GB, and the six macro runs at once took about 16 GB of the machine's 24 GB. The macro and read testbenches use `trtol=1`, because the sense amplifiers resolved the wrong way under a 0.1 ns step without it (design note on the testbench start and step). In that run the fault of kresram.toml reran read_snm at every corner, and the fault of column.toml reran LVS, which together took under 20 s. kresram.toml now has two more faults, which rerun bitcell_qcrit at every corner and bist_bench.

## 8. Documents

`doc/datasheet.md` is the macro's datasheet, and `make datasheet` writes its plots from the last sign-off run. `make kept-code` writes `rtl/kept_code.svh` from the model's splits of that run. `doc/design_review.rst` lists the findings against the plan and where each is covered. `doc/notes/` holds a short note for each design failure met, with its cause and fix.
