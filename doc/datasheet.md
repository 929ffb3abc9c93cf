# kresram datasheet

## 1. Description

kresram is a 16-word by 16-bit single-port synchronous SRAM hard macro in SKY130 for the scratchpad of a radiation-tolerant payload processor. Each row is one word, so every access reads or writes all 16 bits. The bitcell is a 6T cell with a kit MIM capacitor between its storage nodes, which raises the critical charge of both nodes without strengthening the pull-ups. Sense enable comes from a replica bitline whose discharge is set by a 4-bit trim code, and each die is trimmed once by a BIST march at 1.5 V and 27 C.

Every figure below names the run that made it and its view: model (the Python split or upset model), schematic (leaf cells simulated as drawn in xschem) or extracted (the drawn column slice simulated from its extracted netlist).

## 2. Ports

The macro has the following ports.

| Port | Direction | Width | Function |
|------|-----------|-------|----------|
| CLK | input | 1 | A rising edge starts a cycle, the low phase precharges |
| CEN | input | 1 | Chip enable, active low |
| WEN | input | 1 | Write enable, active low, high reads |
| A | input | 4 | Word address |
| D | input | 16 | Write data |
| Q | output | 16 | Read data, held until the next read |
| TRIM | input | 4 | Replica cell count less one (n = TRIM + 1), static while CLK is high |
| VDD, VSS | supply | | One supply for array and periphery |

CEN, WEN, A and D pass through latches that are transparent while CLK is low and the wordlines are off, and are held from the rising edge. They must be stable by the rising edge and may change once the hold time after it has passed. A read drives Q within the clock-to-Q time and holds it until the next read. TRIM must not change while CLK is high.

```
CLK   ____/‾‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾‾‾‾‾‾‾‾‾‾\________
A,WEN ==X== read A0 ======X========= write A1 ====X=======
D     ==================X========= D1 ============X=======
Q     ======== old ==========X====== Q(A0), held ==========
              |<- clk to Q ->|
TRIM  ===================== static while CLK is high ======
```

## 3. Operating conditions

| Quantity | Range |
|----------|-------|
| VDD | 1.5 V to 1.95 V |
| Junction temperature | -40 C to 105 C |
| Process corners signed off | tt, ss, ff, sf, fs (sf is fast NMOS with slow PMOS in this kit) |
| Clock | 50 MHz, CLK high at least 4.4 ns |
| Q load | 20 fF |

## 4. Trim procedure

TRIM sets how many replica cells (n = TRIM + 1) discharge the replica bitline, and so how long the bitlines discharge before SAE. TRIM = 15 is the fastest code with the smallest split. The BIST (`rtl/bist.sv`) runs March C- (up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0) over the 16 words in backgrounds 0x0000 and 0xFFFF at 1.5 V and 27 C, starting at TRIM = 15 and stepping one code slower after any failing read, until a code passes or code 0 fails. One code takes 323 cycles, so a die that passes at once is done in 6.5 us at 50 MHz. With p the fastest passing code, the BIST keeps p - (15 - FLOOR_CODE). It sets its flag when no code passes, when that result is below 0, or when it is below CEIL_CODE. The kept code is written once and used at every corner.

FLOOR_CODE is the fastest code whose model split is at least 105 mV at every corner, supply end and crossing, and CEIL_CODE the slowest whose model split stays at or below 205 mV with SAE at most 1.7 ns later than at FLOOR_CODE at 1.5 V everywhere. `python/kresram/kept_code.py` derives both into `rtl/kept_code.svh`.

The codes in `rtl/kept_code.svh` are FLOOR_CODE = 15 and CEIL_CODE = 15, from the model of the first pass at the five locked corners and six crossings on commit 1001dc8. A nominal die passes at TRIM = 15 and keeps it, which is the code at which every timing row is closed on the extracted column (`benches/kept_trim.inc`), and a die that needs a slower code is flagged. bist_bench checks this on dies drawn from the model (0 failures, `signoff sim signoff/kresram.toml bist_bench` on commit 3e6c04a).

On the extracted column TRIM = 15 gives 117.1 mV to 197.6 mV at every locked point and supply end (clean-clone run on commit 3e6c04a) and 115.0 mV to 197.4 mV at the crossings, inside 105 mV to 205 mV. The model of the second pass misses its 15 mV agreement at ff_105C_1v95 and fs_105C_1v95 (section 7), so the kept codes were not derived again from it, and that row stays open in `signoff/pending`.

## 5. Area, current and timing

The figures below come from the clean-clone run of `.ci/run` on commit 3e6c04a (`make test`, every configuration run whole). The view of each is given in brackets.

| Quantity | Figure |
|----------|--------|
| Column slice | 5.0 um x 124.0 um (620 um2), bitcell 5.0 um x 4.25 um |
| Clock to Q at 1.5 V, TRIM = 15 | 3.81 ns at ss_n40C_1v50 (extracted) |
| Least CLK high time | 5.3 ns, 1.3 x 4.08 ns to the last written cell at ss_n40C_1v50 (extracted) |
| Supply current, 50 MHz, alternating read and write, 1.8 V, 27 C | 286.9 uA (extracted) |
| Wordlines after SAE | at most 98.9 ps (extracted) |
| Bitline slope at SAE, 1.5 V | at most 0.564 mV/ps (extracted) |
| BIST after routing | 310 cells, setup slack 3.65 ns, hold slack 0.136 ns, no violation (flow at ss_n40C_1v44 and ff_n40C_1v95 with a 5 % derate; `signoff sim signoff/kresram.toml bist_flow` on commit 3919281, with the kept codes of section 4) |

## 6. Results at every corner

Every row of the specification at every corner is listed below from the clean-clone run of `.ci/run` on commit 9d68451 (`make test`, every configuration run whole). Where a row repeats at one point (several reads, or the least and largest of 30 mismatch samples), the range is given. The statistic rows take the mean less 3 sigma (read SNM, write margin) or the sigma (sense offset) of these samples: read SNM 182.6 mV at worst, write margin 332.2 mV, sense offset sigma 8.24 mV. signoff's values.csv marks every entry of this configuration as schematic, while the timing, split and function rows simulate the column from its extracted netlist, as the flat node names in their decks show, so the view column below gives the netlist that was simulated.

| Row | Where | Figure | View |
|---|---|---|---|
| clock_to_q | tt_27C_1v80 vdd=1.5 | 2.342 to 2.365 ns | extracted |
| clock_to_q | ss_n40C_1v50 vdd=1.5 | 3.261 to 3.284 ns | extracted |
| clock_to_q | ff_105C_1v95 vdd=1.5 | 1.888 to 1.899 ns | extracted |
| clock_to_q | sf_n40C_1v50 vdd=1.5 | 2.863 to 2.873 ns | extracted |
| clock_to_q | fs_105C_1v95 vdd=1.5 | 2.305 to 2.316 ns | extracted |
| read_snm | tt_27C_1v80 vdd=1.5, 3sigma of 30 samples | 231.5 to 355.7 mV | schematic |
| read_snm | ss_n40C_1v50 vdd=1.5, 3sigma of 30 samples | 259.1 to 374.3 mV | schematic |
| read_snm | ff_105C_1v95 vdd=1.5, 3sigma of 30 samples | 187.8 to 318.8 mV | schematic |
| read_snm | sf_n40C_1v50 vdd=1.5, 3sigma of 30 samples | 182.6 to 292.8 mV | schematic |
| read_snm | fs_105C_1v95 vdd=1.5, 3sigma of 30 samples | 265.9 to 399.8 mV | schematic |
| write_margin | tt_27C_1v80 vdd=1.5, 3sigma of 30 samples | 441.4 to 678.2 mV | schematic |
| write_margin | tt_27C_1v80 vdd=1.95, 3sigma of 30 samples | 734.1 to 978 mV | schematic |
| write_margin | ss_n40C_1v50 vdd=1.5, 3sigma of 30 samples | 384.9 to 616.6 mV | schematic |
| write_margin | ss_n40C_1v50 vdd=1.95, 3sigma of 30 samples | 676.6 to 915.8 mV | schematic |
| write_margin | ff_105C_1v95 vdd=1.5, 3sigma of 30 samples | 487.5 to 726.1 mV | schematic |
| write_margin | ff_105C_1v95 vdd=1.95, 3sigma of 30 samples | 776.3 to 1027 mV | schematic |
| write_margin | sf_n40C_1v50 vdd=1.5, 3sigma of 30 samples | 474.5 to 788.8 mV | schematic |
| write_margin | sf_n40C_1v50 vdd=1.95, 3sigma of 30 samples | 848.9 to 1074 mV | schematic |
| write_margin | fs_105C_1v95 vdd=1.5, 3sigma of 30 samples | 332.2 to 576.9 mV | schematic |
| write_margin | fs_105C_1v95 vdd=1.95, 3sigma of 30 samples | 616.3 to 872 mV | schematic |
| bitline_split | tt_27C_1v80 vdd=1.5 | 144.7 to 147 mV | extracted |
| bitline_split | tt_27C_1v80 vdd=1.95 | 178.3 to 180.2 mV | extracted |
| bitline_split | ss_n40C_1v50 vdd=1.5 | 121 to 125.9 mV | extracted |
| bitline_split | ss_n40C_1v50 vdd=1.95 | 181.8 to 186.2 mV | extracted |
| bitline_split | ff_105C_1v95 vdd=1.5 | 124.2 to 129.6 mV | extracted |
| bitline_split | ff_105C_1v95 vdd=1.95 | 171.4 to 176.9 mV | extracted |
| bitline_split | sf_n40C_1v50 vdd=1.5 | 101.8 to 134.3 mV | extracted |
| bitline_split | sf_n40C_1v50 vdd=1.95 | 206.8 to 211.2 mV | extracted |
| bitline_split | fs_105C_1v95 vdd=1.5 | 123.3 to 127.7 mV | extracted |
| bitline_split | fs_105C_1v95 vdd=1.95 | 158.1 to 160.6 mV | extracted |
| sense_offset | tt_27C_1v80, sigma of 30 samples | 8.241 mV | extracted |
| qcrit | tt_27C_1v80 vdd=1.5 | 19.54 fC | schematic |
| qcrit | ss_n40C_1v50 vdd=1.5 | 22.48 fC | schematic |
| qcrit | ff_105C_1v95 vdd=1.5 | 17.08 fC | schematic |
| qcrit | sf_n40C_1v50 vdd=1.5 | 18.75 fC | schematic |
| qcrit | fs_105C_1v95 vdd=1.5 | 20.12 fC | schematic |
| supply_current | tt_27C_1v80 | 287.5 uA | extracted |
| function_typical | tt_27C_1v80 | 256 | extracted |
| function_corners | tt_27C_1v80 | 256 | extracted |
| function_corners | ss_n40C_1v50 | 256 | extracted |
| function_corners | ff_105C_1v95 | 256 | extracted |
| function_corners | sf_n40C_1v50 | 256 | extracted |
| function_corners | fs_105C_1v95 | 256 | extracted |
| model_split | tt_27C_1v80 | 14.38 mV (a) | model against extracted |
| model_split | ss_n40C_1v50 | 9.05 mV (a) | model against extracted |
| model_split | ff_105C_1v95 | 17.93 mV (a) | model against extracted |
| model_split | sf_n40C_1v50 | 26.39 mV (a) | model against extracted |
| model_split | fs_105C_1v95 | 22.53 mV (a) | model against extracted |
| bist_bench | tt_27C_1v80 | 0 (b) | model and logic |
| bist_reset | tt_27C_1v80 | 0 (c) | logic |
| bist_route | tt_27C_1v80 | 0 (c) | flow |
| bist_setup_slack | tt_27C_1v80 | 3.651 ns (c) | flow |
| bist_hold_slack | tt_27C_1v80 | 0.136 ns (c) | flow |
| qcrit_stretch | tt_27C_1v80 vdd=1.5 | 19.54 fC | schematic |
| qcrit_stretch | ss_n40C_1v50 vdd=1.5 | 22.48 fC | schematic |
| qcrit_stretch | ff_105C_1v95 vdd=1.5 | 17.08 fC | schematic |
| qcrit_stretch | sf_n40C_1v50 vdd=1.5 | 18.75 fC | schematic |
| qcrit_stretch | fs_105C_1v95 vdd=1.5 | 20.12 fC | schematic |
| function_1v35 | tt_27C_1v80 vdd=1.35 | 256 | extracted |

(a) `signoff sim signoff/kresram.toml model_split --corner CORNER` on commit 1001dc8, which changed the model after the run above. (b) `signoff sim signoff/kresram.toml bist_bench --corner tt_27C_1v80` on commit 3919281, with the kept codes of section 4. (c) `signoff sim signoff/kresram.toml bist_flow bist_reset --corner tt_27C_1v80` on commit 3919281, since the kept codes change the BIST's logic.

## 7. Split against trim code

The model (`python/kresram/split_model.py`) takes its parameters from block simulations at each corner and is compared with the macro reading row 0 once at each code (`signoff sim signoff/kresram.toml model_split` at each locked corner, commit 1001dc8). The worst difference over the 16 codes is given below. The row model_split (at most 15 mV) is met at tt_27C_1v80 and ss_n40C_1v50 and open at the other three corners, with four recorded attempts in the design note on the split model.

| Corner | VDD (V) | Code 15 model (mV) | Code 15 transistors (mV) | Worst difference (mV) |
|---|---|---|---|---|
| ff_105C_1v95 | 1.95 | 182.1 | 173.0 | 17.9 |
| fs_105C_1v95 | 1.95 | 162.8 | 160.9 | 22.5 |
| sf_n40C_1v50 | 1.5 | 125.4 | 135.0 | 26.4 |
| ss_n40C_1v50 | 1.5 | 119.6 | 125.4 | 9.0 |
| tt_27C_1v80 | 1.8 | 169.9 | 171.6 | 14.4 |

In the plot the lines are the model and the points the extracted column.

![Split against code](split_code.png)

## 8. Read errors

The table gives the probability that one column reads a word wrong, and the yield of a die of 16 columns, against the model's split at tt_27C_1v80 (model, `signoff sim signoff/kresram.toml model_split --corner tt_27C_1v80` on commit 1001dc8). The sense offset has the mean (7.30 mV) and sigma (8.24 mV) of the 30 sense_offset samples of the clean-clone run on commit 9d68451, and the read cell's current an estimated relative sigma of 5 % from the kit's matching constant, which was not simulated.

| Code | Split 1.5 V (mV) | P(column) 1.5 V | Die yield 1.5 V | Split 1.95 V (mV) | P(column) 1.95 V | Die yield 1.95 V |
|---|---|---|---|---|---|---|
| 0 | 1452 | 2.62e-87 | 1.000000 | 1822 | 7.15e-88 | 1.000000 |
| 1 | 973 | 1.37e-85 | 1.000000 | 1179 | 1.47e-86 | 1.000000 |
| 2 | 674 | 1.32e-82 | 1.000000 | 829 | 1.65e-84 | 1.000000 |
| 3 | 520 | 3.99e-79 | 1.000000 | 644 | 4.28e-82 | 1.000000 |
| 4 | 425 | 2.68e-75 | 1.000000 | 528 | 2.26e-79 | 1.000000 |
| 5 | 358 | 3.95e-71 | 1.000000 | 448 | 1.99e-76 | 1.000000 |
| 6 | 310 | 6.40e-67 | 1.000000 | 390 | 2.33e-73 | 1.000000 |
| 7 | 273 | 1.18e-62 | 1.000000 | 346 | 3.17e-70 | 1.000000 |
| 8 | 243 | 2.21e-58 | 1.000000 | 310 | 6.36e-67 | 1.000000 |
| 9 | 220 | 2.41e-54 | 1.000000 | 282 | 8.32e-64 | 1.000000 |
| 10 | 200 | 2.02e-50 | 1.000000 | 259 | 9.89e-61 | 1.000000 |
| 11 | 184 | 1.10e-46 | 1.000000 | 240 | 9.61e-58 | 1.000000 |
| 12 | 170 | 3.35e-43 | 1.000000 | 222 | 8.78e-55 | 1.000000 |
| 13 | 158 | 5.16e-40 | 1.000000 | 208 | 4.78e-52 | 1.000000 |
| 14 | 147 | 5.21e-37 | 1.000000 | 196 | 2.06e-49 | 1.000000 |
| 15 | 138 | 2.70e-34 | 1.000000 | 185 | 6.47e-47 | 1.000000 |

## 9. Single-event upsets

Each storage node has a rectangular sensitive volume at the drain that collects when the node is struck (the off NMOS drain with the access junction for a high node, 0.80 um x 0.565 um x 1.0 um, and the off PMOS drain for a low node, 0.42 um x 0.285 um x 0.5 um, design note on upsets). Chords through each box are drawn with isotropic incidence and a fixed seed, 10.3 fC/um per MeV.cm2/mg is deposited along each, and a chord upsets where its charge reaches that node's Qcrit from bitcell_qcrit at the same corner. The table gives the cross section per bit, averaged over both stored values (model, Qcrit schematic, the clean-clone run of `.ci/run` on commit 9d68451 (`make test`, every configuration run whole)). Each figure has a statistical error under 0.0004 um2.

| Corner | Least Qcrit (fC) | LET 1.83 | LET 10.2 | LET 18.5 | LET 30.4 | LET 60 |
|---|---|---|---|---|---|---|
| ff_105C_1v95 | 17.08 | 0.0828 | 0.8545 | 0.9804 | 1.0427 | 1.0923 |
| fs_105C_1v95 | 20.12 | 0.0205 | 0.8118 | 0.9606 | 1.0302 | 1.0859 |
| sf_n40C_1v50 | 18.75 | 0.0506 | 0.8011 | 0.9583 | 1.0285 | 1.0848 |
| ss_n40C_1v50 | 22.48 | 0.0025 | 0.7570 | 0.9334 | 1.0127 | 1.0766 |
| tt_27C_1v80 | 19.54 | 0.0308 | 0.8037 | 0.9585 | 1.0288 | 1.0851 |


![Cross section against LET](cross_section.png)

## 10. Read stability

![Read butterfly at 1.5 V](butterfly.png)

## 11. Layout

The column slice is 5.0 um wide and 124.0 um tall (620 um2), and one bitcell is 5.0 um by 4.25 um. The slice is clean in DRC and matches its schematic in LVS (signoff/column.toml).

![Column slice](column_layout.png)
