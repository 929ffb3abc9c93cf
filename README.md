# kresram

kresram is a 16-word by 16-bit single-port synchronous SRAM hard macro in SKY130, the scratchpad of a radiation-tolerant payload processor. Each row of the array is one word, so every access reads or writes all 16 columns. The bitcell is a 6T cell of nfet_01v8 and pfet_01v8 with a kit MIM capacitor between its storage nodes, which raises the critical charge without strengthening the pull-up. Sense enable comes from a replica bitline whose discharge is set by a 4-bit trim code.

Every block is a transistor-level circuit on the kit under PDK_ROOT. Leaf cells are xschem schematics in `xschem/`, and the levels above them are hand-written SPICE in `spice/`. Nothing is drawn yet.

## 1. Block diagram

The macro is built as shown below. The address, data and WEN latches are kit sky130_fd_sc_hd__dlxtn_1 cells that are transparent only while CLK is low and the wordlines are off.

```
   A[3:0] WEN D[15:0] CEN                                   TRIM[3:0]
        |                                                       |
   [ control: input latches, ACT, PCB, WDE, WLEN, RWLEN ]       |
        |            |        ^ DONEB, WLRD                     |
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

The trim code is provisional. Every timing testbench takes it from `benches/kept_trim.inc` (TRIM = 11, 12 replica cells) until the BIST keeps one.

## 3. Results

The figures below come from the run of `.ci/run` on a clean clone on this machine (`signoff run signoff/kresram.toml -j 8`, SIGNOFF OPEN). Every figure is from the schematic, with junction areas and estimated wire loads. Rows that the specification holds on the extracted column (clock to Q, bitline split, sense offset) are judged on the schematic until the column is drawn, and stay open in `signoff/pending` until then.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| Clock to Q, 1.5 V, TRIM = 11 | at most 5 ns | 3.21 ns | ss_n40C_1v50 | met |
| Read SNM, 1.5 V, mean minus 3 sigma of 30 | at least 70 mV | 182.6 mV | sf_n40C_1v50 | met |
| Write margin, mean minus 3 sigma of 30 | at least 200 mV | 332.2 mV | fs_105C_1v95 at 1.5 V | met |
| Bitline split at SAE, TRIM = 11 | 90 mV to 220 mV | 93.2 mV and 217.3 mV | ff_105C_1v95 at 1.5 V, sf_n40C_1v50 at 1.95 V | met |
| Sense offset sigma, 30 samples | at most 15 mV | 5.92 mV | tt_27C_1v80 | met |
| Least Qcrit, 1.5 V | at least 8 fC (stretch 12 fC) | 17.08 fC | ff_105C_1v95 | met |
| Supply current, 50 MHz, 1.8 V | at most 300 uA | 235.3 uA | tt_27C_1v80 | met |
| Macro pattern, bits right | 256 | 256 | every corner, and tt at 1.35 V | met |
| Read SNM crossing, 1.5 V | at least 70 mV | 154.1 mV | sf, 105 C | met |
| Least Qcrit crossing, 1.5 V | at least 8 fC | 18.54 fC | sf, 105 C | met |
| Write margin crossing, 1.5 V | at least 200 mV | 318.2 mV | fs, -40 C | met |
| Cell write time crossing, 1.5 V | at most 1 ns | 215 ps | fs, -40 C | met |
| Model split, BIST bench, reset, route and slacks | | | | not built, in pending |

The read testbench gave the figures below at TRIM = 11 in the same run.

| Corner | Clock to Q at 1.5 V (ns) | Split at 1.5 V (mV) | Split at 1.95 V (mV) |
|--------|--------------------------|---------------------|----------------------|
| tt_27C_1v80 | 2.31 | 117 to 122 | 166 to 167 |
| ss_n40C_1v50 | 3.21 | 122 to 126 | 190 |
| ff_105C_1v95 | 1.83 | 93 to 97 | 146 to 148 |
| sf_n40C_1v50 | 2.97 | 119 to 129 | 216 to 217 |
| fs_105C_1v95 | 2.24 | 98 to 99 | 132 to 135 |

The split lies inside its window at every point, but with only about 3 mV to spare at each end. The bitline slews at 0.76 mV/ps to 1.43 mV/ps at 1.5 V, more than the 0.6 mV/ps that the sense-timing plan assumed, so the split follows the difference between the detector delay and the wordline lead almost as much as the replica ratio. It must be checked again once the column is drawn.

A separate run of `benches/power_up.sp` ramps VDD from 0 V to 1.8 V in 1 us with CLK low and every input low. The highest voltage on any wordline, the dummy wordline or the replica wordline during the ramp was 80.5 mV (`signoff sim benches/extra_runs.toml power_up --corner tt_27C_1v80`).

## 4. Use

The project needs these tools on the machine: the `signoff` sign-off command, ngspice, xschem, the SKY130 kit under PDK_ROOT (sky130A), GNU make and Python 3.11 with numpy, scipy and pytest. `signoff` judges the project's own benches against the locked limits in `signoff/kresram.limits.toml`. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which holds every row not met and every part of the specification not built yet.

Two commands set everything up and run:

| Command | What it does |
|---------|--------------|
| `make run CORNER=tt_27C_1v80` | Netlists the cells, runs the macro pattern at one corner and prints every word written and read (about 15 minutes) |
| `make test` | Netlists the cells, runs pytest, runs `signoff run` whole on each configuration in `signoff/` with `-j 8`, and prints `signoff/pending` |

CI runs `.ci/run`, which installs the Debian and Python packages it needs (the Python ones into `build/venv`) and then calls `make test`. An unknown corner or a missing kit stops `make run` with a message before anything is written.

## 5. Testbenches

Each testbench is a plain ngspice deck in `benches/`. The macro and read testbenches feed every input through kit buffers, load each Q with 20 fF, and change A, D and WEN 1 ns after the rising edge, while CLK is high.

| Testbench | Circuit | Figures |
|-----------|---------|---------|
| bitcell_snm | one bitcell, butterfly from two DC sweeps, 45-degree method in `python/kresram/butterfly.py` | read_snm_mv |
| bitcell_write | one bitcell, bisection on the bitline level where the stored high node loses its state | write_margin_mv, write_time_ps |
| bitcell_qcrit | one bitcell in hold, double-exponential strikes with tr = 5 ps and tf = 20, 50, 100 and 200 ps on each node high and low, bisection to 1 % | qcrit_fc and each node's own |
| sense_offset | column with its sense amplifier fired on a bisected bitline difference | offset_mv |
| read | whole macro at the least CLK high time (4.2 ns), row 0 and row 15 each read against 15 rows of opposite data | clk_to_q_ns, split_mv, write_done_ns |
| macro | whole macro, eight words in both polarities at 50 MHz, each read three writes after its own write | correct_bits, idd_ua |

The macro pattern writes eight words to rows 0, 1, 2, 4, 8, 15, 7 and 11, which toggle every address bit, then the same rows with the complement. Every read returns a word that differs in at least 9 columns from the word written just before it and in at least 6 columns from every other stored word, so a dead or aliased decoder fails (`tests/test_pattern.py`).

The least CLK high time is the slower of read and write completion at the worst corner plus 30 %. In the run of section 3 the read testbench at 1.5 V gave 3.21 ns from CLK to Q and 3.01 ns from CLK to the last written cell at ss_n40C_1v50, and 1.82 ns to the last written cell at fs_105C_1v95, so the least CLK high time is 1.3 x 3.21 ns, taken as 4.2 ns.

## 6. Run times

The run of `.ci/run` on a clean clone with an empty HOME took 21 min 33 s of wall time on 8 cores and 134 CPU-minutes of simulation, which `tools/run_times.py` counts from each run's folder as below.

| Testbench | Runs | CPU minutes | Per run |
|-----------|------|-------------|---------|
| macro | 6 | 82.6 | 13.8 min |
| read | 10 | 26.6 | 2.7 min |
| sense_offset | 30 | 15.1 | 30 s |
| bitcell_write | 331 | 5.8 | 1.1 s |
| bitcell_snm | 180 | 3.5 | 1.2 s |
| bitcell_qcrit | 6 | 0.4 | 4 s |

CI is within its 25-minute target. One whole-macro run takes about 14 minutes on one thread, over the 10-minute target. The macro holds about 3,000 kit MOS instances, and each one carries its own copy of the kit's binned models, so a run of the whole macro loads for about 14 s and holds 2.4 GB (a 0.2 ns copy of the read testbench at tt_27C_1v80). The rest is the 671 ns transient, in which every time point solves all devices, with `trtol=1` because the sense amplifiers resolved the wrong way under a 0.1 ns step without it (design note on the testbench start and step). With the six macro runs at once, about 14 GB of the machine's 24 GB was in use in a whole sign-off run.

## 7. Documents

`doc/design_review.rst` lists the findings against the plan and where each is covered. `doc/notes/` holds a short note for each design failure met, with its cause and fix.
