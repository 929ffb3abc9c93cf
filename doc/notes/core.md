# Array core

## 1. Floorplan

The array core is drawn by `layout/core.tcl`, which places the saved row decoder, 16 column slices and replica column in one cell, `core`, by abutment and with no routing between them. The core keeps the column's frame, so column k starts at x = 5k um, the row decoder lies from x = -25.4 um to 0 and the replica column from x = 80.0 um to 95.8 um. The blocks are 124.0 um tall, and two supply straps on metal 3 above them bring the core to 125.6 um. The core is 121.2 um by 125.6 um (15,222.7 um2).

The blocks meet as listed below.

| Block | x (um) | Nets joined at its right edge |
|-------|--------|-------------------------------|
| row_decoder | -25.4 to 0 | WL0 to WL15, each driver's metal 1 output on its row's strap in column 0 |
| column 0 to 15 | 5k to 5k + 5 | WL0 to WL15, PCB, WDE and SAE straps on metal 1, VSS tracks on metal 2 |
| replica_column | 80.0 to 95.8 | none (right edge of the core) |

Column 15 meets the replica column's segment strip, which takes only PCB (metal 1) and VSS (metal 2) from it. The data wordlines, WDE and SAE of column 15 end against empty strip, and the segment bridges into the first replica slice start at their lanes, more than 1 um inside the strip.

VDD is strapped at y = 124.3 um to 124.8 um and VSS at y = 125.1 um to 125.6 um, each 0.5 um of metal 3 across the whole width. The decoder's two straps, every column's VDD track, the VSS tracks where two columns meet and the replica strip's VDD and VSS tracks rise on metal 2 from the top edge and land on their strap through a via.

The ports are labelled in the top cell, in the order of `spice/core.spice`, as listed below.

| Port | Layer | Place (um) | Reached from |
|------|-------|------------|--------------|
| A0 to A3 | metal 2 | bottom edge, x = -22.57, -21.97, -21.37 and -20.77 | address latches |
| WLEN | metal 2 | top edge, x = -11.97 | control |
| WLDUM | metal 2 | x = -1.3, y = 52.9 to 53.3 | control |
| WL0 to WL15 | metal 1 | x = -0.2 to 0, on each row's strap | testbench probes |
| PCB, WDE, SAE | metal 1 | x = 0 to 0.2, on column 0's straps | control, replica timing (SAE) |
| D0 to D15 | metal 3 | bottom edge, x = 5k + 2.95 to 5k + 3.28 | data latches |
| S0 to S15, SB0 to SB15 | metal 1 | bottom edge of column k | output latches |
| RWL0 to RWL4 | metal 2 | top of each segment lane, x = 81.1 to 85.1 | segment drivers |
| RBL | metal 2 | top edge, x = 86.9 to 87.2 | replica timing |
| VDD, VSS | metal 3 | left end of each strap | supply |

WL0 to WL15 are ports although no block outside the core drives them. The far-end testbench probes them, and under a planted layout fault only nets labelled in the top cell keep their names. A wordline that joins another port's net then also shows in LVS as two ports on one net.

## 2. LVS at the abutments

The first LVS of the core (`signoff extract signoff/core.toml core`) found no strap joined across an abutment. It found VDD in three pieces: the row decoder's (95 PMOS bodies), the 16 columns' (736 PMOS bodies, joined with each other inside the slices) and the replica column's, which carried the port. Nothing in the blocks joins VDD across the decoder's right edge or across column 15's, and VSS met across the decoder's edge only through the substrate. The blocks were left as drawn and the two supply straps of section 1 were added in the core. The first cut of those straps took the whole metal 2 pair where two columns meet and left a 0.085 um notch against the via landings beside the VSS tracks (m2.2 in KLayout's deck and Magic's rules, 30 places). The risers were narrowed to the tracks' full-height parts.

The core then passes DRC in the KLayout deck and in Magic's rules, LVS matches 2,724 devices (3,106 before parallel devices are merged) and 81 ports, and the extraction gives 3,631 fF of wiring.

## 3. Far-end wordline rise

The core's row is the wordline rise, 10 % to 90 %, at column 15, the far end of every row. In `benches/wordline_far.sp` the address comes through buf_2 cells, and WLEN and PCB through buf_8 cells, whose output stage is that of the control's nand2_8 and inv_8. Every row is read in turn in cycles of 2.2 ns: the address moves 0.5 ns before its cycle, precharge is released at 0.35 ns, WLEN is high from 0.55 ns to 1.4 ns and precharge returns at 1.9 ns. The cells hold a checkerboard set by `.ic`, WDE, SAE, D and RWL0 to RWL4 are held at VSS, and WLDUM, which rises in every cycle, is printed apart (dummy_rise_ps) and not judged.

The extraction is capacitance only, so each wordline is one node in the extracted netlist. That node carries the driver's output, all 32 access gates of its row and 24.9 fF to 25.1 fF of wire, so its voltage is also the gate voltage of column 15's cell. The resistance left out is that of the metal 1 strap, 0.23 um wide and about 84 um from the driver's drains to column 15's far cell, which is about 46 ohm at 0.125 ohm per square (53 ohm with high resistance). With about 70 fF spread along it this puts the far end about 1.6 ps behind the driver (Elmore delay, 1.9 ps with high resistance), under 1 % of the rise.

To check that estimate, the core was extracted once with `parasitics = "rc"` for the cell (a copy of the configuration outside the project) and rows 0 to 3 were read at ss_n40C_1v50 with the testbench's deck cut to 9.8 ns and probes added on the driver's drains and on both access gates of column 15's cell. That netlist also holds each gate's poly and contact resistance. The rise was 250.1 ps to 254.0 ps at the driver's drains and 251.2 ps to 255.6 ps at column 15's gates, which crossed 10 % and 90 % 6 ps to 7 ps after the drains. The capacitance-only netlist gives 243.6 ps to 244.2 ps for the same rows, so the resistance left out adds at most 4.9 % to the figure and 1.6 ps to the far end's rise over the driver's. The run took 688 s of CPU and held 2.36 GB. Its `.ic` reaches only the main piece of each net under `uic`, so the cells started from pieces at 0 V, which does not change the wordline's load.

The figures are given below. The schematic figures come from `signoff sim signoff/core.toml wordline_far --corner NAME --schematic`, and the extracted ones from `signoff run signoff/core.toml -j 1`, which ended SIGNOFF PASS, both on the testbench as committed.

| Corner | Schematic, WL0 to WL15 (ps) | Extracted, WL0 to WL15 (ps) | Extracted over schematic | WLDUM, schematic and extracted (ps) |
|--------|-----------------------------|-----------------------------|--------------------------|-------------------------------------|
| tt_27C_1v80 | 105.29 to 105.62 | 144.60 to 145.19 | 1.37 | 210.63, 205.65 |
| ss_n40C_1v50 | 162.99 to 163.39 | 243.49 to 244.45 | 1.50 | 349.25, 354.22 |
| ff_105C_1v95 | 93.56 to 93.93 | 126.53 to 126.93 | 1.35 | 179.96, 175.03 |

The schematic carries no wordline wire, and the extraction adds 25 fF of strap to each row. Set against the row decoder's testbench, where the same driver takes 349.2 ps at ss_n40C_1v50 into the dummy wordline's known load, the schematic figures put about 45 fF of gates and driver drain on each row, so the extracted rise is 1.35 to 1.50 times the schematic's. The limit is 265 ps, the schematic's worst 163.4 ps with 55 % for the strap and 5 % for the resistance left out, which leaves 8 % over the extracted worst and 3.7 % over rows 0 to 3 with resistance. The 16 rows rise within 1 ps of each other at every corner.

WLDUM rises within 1 ps of its figures in the row decoder's own configuration (205.0 ps, 353.5 ps and 174.2 ps), since its load lies inside the decoder. Its 10 % to 90 % time is 1.38 to 1.45 times that of the far end of a data wordline, because its load (one gate of the 32 access gates' area held in inversion and a 3.2 um MIM) is heavier than a data row's with its wire. The fall of either line was not measured.

The deck runs with `.tran 10p 36.2n 0 10p uic`. At 5 ps, with only the step changed, every extracted figure moved by at most 0.48 ps (0.4 %): to 144.28 ps to 144.82 ps at tt_27C_1v80 and 126.05 ps to 126.52 ps at ff_105C_1v95 (the decks of the sign-off run above rerun by hand under signoff's start-up file), and to 243.35 ps to 244.35 ps at ss_n40C_1v50 (`signoff sim signoff/core.toml wordline_far --corner ss_n40C_1v50` with the step halved).

## 4. Planted fault

`tests/cases/faults/core_bridge_to_column.patch` draws the bridges from the replica segment lanes into the first replica slice from the strip's left edge instead of from their lanes. The replica column alone keeps its connections and passes its own LVS, but in the core each bridge lands on column 15's wordline strap of its row, so RWL0 to RWL4 join the data wordlines (RWL2 joins WL2 and WL3, RWL4 joins WL8 to WL15). In `signoff run signoff/core.toml -j 1` LVS failed on it with "the ports WL2 and WL3 are shorted; the ports WL4 and WL5 are shorted" and so on, which names the wordlines because they are ports. The fault is aimed at LVS alone, since the testbench holds RWL0 to RWL4 at VSS and a wordline joined to them does not rise at all.

## 5. Run time and memory

Each run of the testbench on the extracted core holds 2.26 GB (`rusage space`, 2.30 GB under `/usr/bin/time`), because ngspice keeps a copy of the kit's model cards for each of the core's 2,781 MOS instances. Both sign-off runs below ended SIGNOFF PASS with the same figures. The times are those of `/usr/bin/time` around `signoff run`, and the testbench's own share comes from `tools/run_times.py build/signoff/core`.

| Command | Wall time | CPU time | Testbench runs | Memory held at once |
|---------|-----------|----------|----------------|---------------------|
| `signoff run signoff/core.toml -j 1` | 12.7 min | 12.8 min | 3, one after another, about 4 minutes each | 2.3 GB |
| `signoff run signoff/core.toml -j 2` | 8.4 min | 12.7 min | 3, two at a time (12.2 CPU minutes) | 4.6 GB |

DRC, LVS, extraction and the planted fault take under a minute together. The single runs made while the row was set are given below.

| Run | CPU time | Peak memory |
|-----|----------|-------------|
| Extracted, ss_n40C_1v50, 10 ps and 5 ps | 269 s and 506 s | 2.30 GB |
| Extracted, tt_27C_1v80, 5 ps (by hand) | 433 s | 2.31 GB |
| Extracted, ff_105C_1v95, 5 ps (by hand) | 408 s | 2.31 GB |
| Schematic, tt_27C_1v80, ss_n40C_1v50 and ff_105C_1v95, 10 ps | 184 s, 176 s and 158 s | 1.99 GB |

## 6. Failures met

**Predecode overlapped WLEN in the first testbench.** The first cut of the testbench moved the address at the start of each cycle and raised WLEN 0.45 ns later. At ss_n40C_1v50 the predecoded lines of the extracted decoder took up to 1.2 ns after the address moved to settle, so WLEN met a predecoded line still rising. The rows whose address bit 1 rose while bit 0 fell (2, 6, 10 and 14) rose about 0.2 ns later than the others, and the 10 % to 90 % times spread from 237.5 ps to 247.3 ps. The address now moves 0.5 ns before its cycle, as behind the macro's latches, which open only once the wordlines are off, and all 16 rows rise within 1 ps of each other.

**Supply pieces and the risers' notch.** Section 2 gives both, with their fixes.
