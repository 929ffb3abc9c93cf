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

The table below holds the figures of the last whole run of `signoff run signoff/kresram.toml -j 8` on this machine. Every figure comes from a schematic simulation. Rows that the specification holds on the extracted column (clock to Q, bitline split, sense offset) are judged on the schematic until the column is drawn, and stay open in `signoff/pending` until then.

RESULTS_TABLE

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

The least CLK high time is the slower of read and write completion at the worst corner plus 30 %. The read testbench at 1.5 V gave 3.18 ns from CLK to Q and 2.97 ns from CLK to the last written cell at ss_n40C_1v50, and 1.79 ns to the last written cell at fs_105C_1v95 (`signoff sim signoff/kresram.toml read --corner fs_105C_1v95,ss_n40C_1v50 --at vdd=1.5`), so the read testbench runs at 4.2 ns.

## 6. Run times

RUN_TIMES

## 7. Documents

`doc/design_review.rst` lists the findings against the plan and where each is covered. `doc/notes/` holds a short note for each design failure met, with its cause and fix.
