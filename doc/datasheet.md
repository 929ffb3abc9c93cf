# kresram datasheet

## 1. Description

kresram is a 16-word by 16-bit single-port synchronous SRAM hard macro in SKY130 for the scratchpad of a radiation-tolerant payload processor. Each row is one word, so every access reads or writes all 16 bits. The bitcell is a 6T cell with a kit MIM capacitor between its storage nodes, which raises the critical charge of both nodes without strengthening the pull-ups. Sense enable comes from a replica bitline whose discharge is set by a 4-bit trim code, and each die is trimmed once by a BIST march at 1.5 V and 27 C.

Every figure below names the run that made it and its view: model (the Python split or upset model), schematic (leaf cells simulated as drawn in xschem) or extracted (the drawn column slice, replica column and row decoder simulated from their extracted netlists).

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
| Clock | up to 93 MHz, CLK high at least 5.3 ns and low at least 5.4 ns (section 5) |
| Q load | 20 fF |

## 4. Trim procedure

TRIM sets how many replica cells (n = TRIM + 1) discharge the replica bitline, and so how long the bitlines discharge before SAE. TRIM = 15 is the fastest code with the smallest split. The BIST (`rtl/bist.sv`) runs March C- (up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0) over the 16 words in backgrounds 0x0000 and 0xFFFF at 1.5 V and 27 C, starting at TRIM = 15 and stepping one code slower after any failing read, until a code passes or code 0 fails. One code takes 323 cycles, so a die that passes at once is done in 6.5 us at 50 MHz. With p the fastest passing code, the BIST keeps p - (15 - FLOOR_CODE). It sets its flag when no code passes, when that result is below 0, or when it is below CEIL_CODE. The kept code is written once and used at every corner.

FLOOR_CODE is the fastest code whose model split is at least 105 mV at every corner, supply end and crossing, and CEIL_CODE the slowest whose model split stays at or below 205 mV with SAE at most 1.15 ns later than at FLOOR_CODE at 1.5 V everywhere, the room that clock to Q leaves under its 5 ns limit at the kept code (3.81 ns). `python/kresram/kept_code.py` derives both into `rtl/kept_code.svh`.

The codes in `rtl/kept_code.svh` are FLOOR_CODE = 15 and CEIL_CODE = 14, derived by `python/kresram/kept_code.py` from the model splits of the clean-clone run of `.ci/run` on commit 012b104 at the five locked corners (both supply ends) and six crossings. Code 15's least model split is 115.8 mV (ff_105C_1v50_high_rc, 1.5 V) and code 14's largest 202.2 mV (sf_n40C_1v50, 1.95 V). The model before the fourth attempt on the circuit of the second pass (design note on the split model) gave the same two codes on the run on commit 7ea52b0, with 119.1 mV and 204.6 mV. A nominal die passes at TRIM = 15 and keeps it, which is the code at which every timing row is closed on the extracted column (`benches/kept_trim.inc`). A die that needs one code more margin keeps TRIM = 14 unflagged, and a die that needs more is flagged. bist_bench checks this on dies drawn from the model, and that `benches/kept_trim.inc` holds FLOOR_CODE and `benches/ceil_trim.inc` CEIL_CODE (0 failures in the same run).

CEIL_CODE is held on transistors where the model puts code 14's split highest: the read testbench at TRIM = 14 (`benches/read_ceil.sp`) on the extracted column at sf_n40C_1v95 gave 206.1 mV to 207.3 mV, inside the 90 mV to 220 mV of the specification (crossings.toml, row bitline_split_ceil, in the same run and in `signoff sim signoff/crossings.toml read_ceil --corner sf_n40C_1v95` before it), with clock to Q of at most 1.68 ns.

On the extracted column TRIM = 15 gives 117.2 mV to 197.6 mV at every locked point and supply end and 116.1 mV to 196.1 mV at the crossings, inside 105 mV to 205 mV (same run).

## 5. Area, current and timing

The figures below come from the clean-clone run of `.ci/run` on commit 012b104 (`make test`, every configuration run whole). The view of each is given in brackets.

| Quantity | Figure |
|----------|--------|
| Column slice | 5.0 um x 124.0 um (620 um2), bitcell 5.0 um x 4.25 um |
| Clock to Q at 1.5 V, TRIM = 15 | 3.81 ns at ss_n40C_1v50 (extracted) |
| Least CLK high time | 5.3 ns, 1.3 x 4.07 ns to the last written cell at ss_n40C_1v50, 1.5 V (extracted) |
| Least CLK low time | 5.4 ns, 1.3 x 4.08 ns to precharge every bitline, RBL and sense output within 10 mV of VDD after a write at ss_n40C_1v50, 1.5 V (extracted) |
| Shortest cycle | 10.7 ns (93 MHz), the least high and low times, at which the read testbench runs |
| Supply current, 50 MHz, alternating read and write, 1.8 V, 27 C | 286.8 uA (extracted) |
| Wordlines after SAE | at most 98.9 ps (extracted) |
| Bitline slope at SAE, 1.5 V | at most 0.563 mV/ps (extracted) |
| BIST after routing | 310 cells, setup slack 3.65 ns, hold slack 0.136 ns, no violation (flow at ss_n40C_1v44 and ff_n40C_1v95 with a 5 % derate; `signoff sim signoff/kresram.toml bist_flow` on commit 3919281, with the kept codes of section 4) |

## 6. Results at every corner

Every row of the specification at every corner is listed below from the clean-clone run of `.ci/run` on commit 012b104 (`make test`, every configuration run whole), as `tools/datasheet.py` prints it from that run's values.csv. Where a row repeats at one point (several reads, or the least and largest of 30 mismatch samples), the range is given. signoff's values.csv marks every entry of this configuration as schematic, while the timing, split and function rows simulate the column from its extracted netlist, as the flat node names in their decks show.

| Row | Where | Figure | View |
|---|---|---|---|
| clock_to_q | tt_27C_1v80 vdd=1.5 | 2.757 to 2.773 ns | schematic |
| clock_to_q | ss_n40C_1v50 vdd=1.5 | 3.784 to 3.806 ns | schematic |
| clock_to_q | ff_105C_1v95 vdd=1.5 | 2.221 to 2.233 ns | schematic |
| clock_to_q | sf_n40C_1v50 vdd=1.5 | 3.389 to 3.414 ns | schematic |
| clock_to_q | fs_105C_1v95 vdd=1.5 | 2.648 to 2.661 ns | schematic |
| read_snm | tt_27C_1v80 vdd=1.5, 3sigma of 30 samples | 358.5 to 434.4 mV | schematic |
| read_snm | ss_n40C_1v50 vdd=1.5, 3sigma of 30 samples | 356.1 to 424.9 mV | schematic |
| read_snm | ff_105C_1v95 vdd=1.5, 3sigma of 30 samples | 341.4 to 426.2 mV | schematic |
| read_snm | sf_n40C_1v50 vdd=1.5, 3sigma of 30 samples | 310.2 to 383.3 mV | schematic |
| read_snm | fs_105C_1v95 vdd=1.5, 3sigma of 30 samples | 381.8 to 461.4 mV | schematic |
| write_margin | tt_27C_1v80 vdd=1.5, 3sigma of 30 samples | 454.1 to 527 mV | schematic |
| write_margin | tt_27C_1v80 vdd=1.95, 3sigma of 30 samples | 622.9 to 699.8 mV | schematic |
| write_margin | ss_n40C_1v50 vdd=1.5, 3sigma of 30 samples | 463.4 to 533.8 mV | schematic |
| write_margin | ss_n40C_1v50 vdd=1.95, 3sigma of 30 samples | 656.3 to 731 mV | schematic |
| write_margin | ff_105C_1v95 vdd=1.5, 3sigma of 30 samples | 427.3 to 503.1 mV | schematic |
| write_margin | ff_105C_1v95 vdd=1.95, 3sigma of 30 samples | 555.5 to 632.9 mV | schematic |
| write_margin | sf_n40C_1v50 vdd=1.5, 3sigma of 30 samples | 561.8 to 628.7 mV | schematic |
| write_margin | sf_n40C_1v50 vdd=1.95, 3sigma of 30 samples | 760.4 to 831.1 mV | schematic |
| write_margin | fs_105C_1v95 vdd=1.5, 3sigma of 30 samples | 335.8 to 415.1 mV | schematic |
| write_margin | fs_105C_1v95 vdd=1.95, 3sigma of 30 samples | 465.8 to 549.1 mV | schematic |
| bitline_split | tt_27C_1v80 vdd=1.5 | 140.7 to 141.3 mV | schematic |
| bitline_split | tt_27C_1v80 vdd=1.95 | 172.1 to 172.8 mV | schematic |
| bitline_split | ss_n40C_1v50 vdd=1.5 | 151.8 to 152.8 mV | schematic |
| bitline_split | ss_n40C_1v50 vdd=1.95 | 189 to 190 mV | schematic |
| bitline_split | ff_105C_1v95 vdd=1.5 | 118.4 to 118.7 mV | schematic |
| bitline_split | ff_105C_1v95 vdd=1.95 | 148.6 to 149 mV | schematic |
| bitline_split | sf_n40C_1v50 vdd=1.5 | 154.1 to 155.4 mV | schematic |
| bitline_split | sf_n40C_1v50 vdd=1.95 | 196.4 to 197.6 mV | schematic |
| bitline_split | fs_105C_1v95 vdd=1.5 | 117.2 to 117.6 mV | schematic |
| bitline_split | fs_105C_1v95 vdd=1.95 | 147.3 to 147.7 mV | schematic |
| sense_offset | tt_27C_1v80, sigma of 30 samples | 7.33 mV | schematic |
| qcrit | tt_27C_1v80 vdd=1.5 | 19.88 fC | schematic |
| qcrit | ss_n40C_1v50 vdd=1.5 | 22.88 fC | schematic |
| qcrit | ff_105C_1v95 vdd=1.5 | 17.28 fC | schematic |
| qcrit | sf_n40C_1v50 vdd=1.5 | 19.65 fC | schematic |
| qcrit | fs_105C_1v95 vdd=1.5 | 20 fC | schematic |
| supply_current | tt_27C_1v80 | 286.8 uA | schematic |
| function_typical | tt_27C_1v80 | 256 | schematic |
| function_corners | tt_27C_1v80 | 256 | schematic |
| function_corners | ss_n40C_1v50 | 256 | schematic |
| function_corners | ff_105C_1v95 | 256 | schematic |
| function_corners | sf_n40C_1v50 | 256 | schematic |
| function_corners | fs_105C_1v95 | 256 | schematic |
| model_split | tt_27C_1v80 | 5.57 mV | schematic |
| model_split | ss_n40C_1v50 | 6.72 mV | schematic |
| model_split | ff_105C_1v95 | 6.39 mV | schematic |
| model_split | sf_n40C_1v50 | 9.44 mV | schematic |
| model_split | fs_105C_1v95 | 8.64 mV | schematic |
| bist_bench | tt_27C_1v80 | 0 | schematic |
| bist_reset | tt_27C_1v80 | 0 | configured |
| bist_route | tt_27C_1v80 | 0 | configured |
| bist_setup_slack | tt_27C_1v80 | 3.849 ns | configured |
| bist_hold_slack | tt_27C_1v80 | 0.162 ns | configured |
| qcrit_stretch | tt_27C_1v80 vdd=1.5 | 19.88 fC | schematic |
| qcrit_stretch | ss_n40C_1v50 vdd=1.5 | 22.88 fC | schematic |
| qcrit_stretch | ff_105C_1v95 vdd=1.5 | 17.28 fC | schematic |
| qcrit_stretch | sf_n40C_1v50 vdd=1.5 | 19.65 fC | schematic |
| qcrit_stretch | fs_105C_1v95 vdd=1.5 | 20 fC | schematic |
| function_1v35 | tt_27C_1v80 vdd=1.35 | 256 | schematic |
| wordline_at_sae | tt_27C_1v80 vdd=1.5 | 86.1 to 87 ps | schematic |
| wordline_at_sae | tt_27C_1v80 vdd=1.95 | 56.2 to 56.8 ps | schematic |
| wordline_at_sae | ss_n40C_1v50 vdd=1.5 | 84.8 to 86 ps | schematic |
| wordline_at_sae | ss_n40C_1v50 vdd=1.95 | 56.5 to 57.1 ps | schematic |
| wordline_at_sae | ff_105C_1v95 vdd=1.5 | 79.3 to 80.2 ps | schematic |
| wordline_at_sae | ff_105C_1v95 vdd=1.95 | 49.5 to 50.2 ps | schematic |
| wordline_at_sae | sf_n40C_1v50 vdd=1.5 | 58.3 to 59.8 ps | schematic |
| wordline_at_sae | sf_n40C_1v50 vdd=1.95 | 42.3 to 43 ps | schematic |
| wordline_at_sae | fs_105C_1v95 vdd=1.5 | 97.9 to 98.9 ps | schematic |
| wordline_at_sae | fs_105C_1v95 vdd=1.95 | 65.5 to 66.2 ps | schematic |
| bitline_slew | tt_27C_1v80 vdd=1.5 | 0.41 to 0.411 mV/ps | schematic |
| bitline_slew | ss_n40C_1v50 vdd=1.5 | 0.39 mV/ps | schematic |
| bitline_slew | ff_105C_1v95 vdd=1.5 | 0.414 mV/ps | schematic |
| bitline_slew | sf_n40C_1v50 vdd=1.5 | 0.561 to 0.563 mV/ps | schematic |
| bitline_slew | fs_105C_1v95 vdd=1.5 | 0.295 mV/ps | schematic |

## 7. Split against trim code

The model (`python/kresram/split_model.py`) takes its parameters from block simulations at each corner and is compared with the macro reading row 0 once at each code (model_split in the same run). The split is read off the block run of the read bitlines (cell 0 of the extracted column on free bitlines under the read's own data wordline) at the time that the replica path sets. The worst difference over the 16 codes is given below. The row model_split (at most 15 mV) is met at all five corners, at worst 9.44 mV (sf_n40C_1v50, code 7), and at sf_n40C_1v95, where CEIL_CODE is set, the model is within 5.67 mV of the column at every code (crossings.toml, row model_bound, same run). Before the fourth attempt (design note on the split model) code 0 at fs_105C_1v95 was 15.88 mV over.

| Corner | VDD (V) | Code 15 model (mV) | Code 15 transistors (mV) | Worst difference (mV) |
|---|---|---|---|---|
| ff_105C_1v95 | 1.95 | 149.5 | 149.1 | 6.4 |
| fs_105C_1v95 | 1.95 | 147.5 | 147.9 | 8.6 |
| sf_n40C_1v50 | 1.5 | 146.1 | 154.5 | 9.4 |
| ss_n40C_1v50 | 1.5 | 145.1 | 151.9 | 6.7 |
| tt_27C_1v80 | 1.8 | 161.6 | 162.8 | 5.6 |

In the plot the lines are the model and the points the extracted column.

![Split against code](split_code.png)

## 8. Read errors

The tables of this section and the next, and the plots, were written by `tools/datasheet.py` from the clean-clone run of `.ci/run` on commit 012b104 (offset mean 4.73 mV and sigma 7.33 mV of its 30 sense_offset samples).

The table gives the probability that one column reads a word wrong, and the yield of a die of 16 columns, against the model's split at tt_27C_1v80 (model, model_split of the same run). The sense offset has the mean and sigma above, and the read cell's current an estimated relative sigma of 5 % from the kit's matching constant, which was not simulated.

| Code | Split 1.5 V (mV) | P(column) 1.5 V | Die yield 1.5 V | Split 1.95 V (mV) | P(column) 1.95 V | Die yield 1.95 V |
|---|---|---|---|---|---|---|
| 0 | 1407 | 9.60e-88 | 1.000000 | 1734 | 3.77e-88 | 1.000000 |
| 1 | 893 | 4.23e-86 | 1.000000 | 1058 | 7.17e-87 | 1.000000 |
| 2 | 611 | 2.84e-83 | 1.000000 | 740 | 6.29e-85 | 1.000000 |
| 3 | 472 | 4.93e-80 | 1.000000 | 575 | 1.25e-82 | 1.000000 |
| 4 | 388 | 1.54e-76 | 1.000000 | 473 | 4.59e-80 | 1.000000 |
| 5 | 331 | 6.33e-73 | 1.000000 | 404 | 2.40e-77 | 1.000000 |
| 6 | 289 | 3.07e-69 | 1.000000 | 354 | 1.47e-74 | 1.000000 |
| 7 | 257 | 1.52e-65 | 1.000000 | 316 | 1.03e-71 | 1.000000 |
| 8 | 230 | 1.49e-61 | 1.000000 | 282 | 1.84e-68 | 1.000000 |
| 9 | 209 | 4.96e-58 | 1.000000 | 258 | 1.34e-65 | 1.000000 |
| 10 | 192 | 1.31e-54 | 1.000000 | 238 | 9.12e-63 | 1.000000 |
| 11 | 178 | 2.30e-51 | 1.000000 | 221 | 4.85e-60 | 1.000000 |
| 12 | 165 | 3.47e-48 | 1.000000 | 205 | 3.09e-57 | 1.000000 |
| 13 | 155 | 2.30e-45 | 1.000000 | 193 | 9.74e-55 | 1.000000 |
| 14 | 146 | 1.15e-42 | 1.000000 | 182 | 2.65e-52 | 1.000000 |
| 15 | 138 | 2.89e-40 | 1.000000 | 173 | 5.03e-50 | 1.000000 |

## 9. Single-event upsets

Each storage node has a rectangular sensitive volume at the drain that collects when the node is struck (the off NMOS drain with the access junction for a high node, 0.80 um x 0.565 um x 1.0 um, and the off PMOS drain for a low node, 0.42 um x 0.285 um x 0.5 um, design note on upsets). Chords through each box are drawn with isotropic incidence and a fixed seed, 10.3 fC/um per MeV.cm2/mg is deposited along each, and a chord upsets where its charge reaches that node's Qcrit from bitcell_qcrit at the same corner. The table gives the cross section per bit, averaged over both stored values (model, Qcrit schematic, the clean-clone run of `.ci/run` on commit 012b104). Each figure has a statistical error under 0.0004 um2.

| Corner | Least Qcrit (fC) | LET 1.83 | LET 10.2 | LET 18.5 | LET 30.4 | LET 60 |
|---|---|---|---|---|---|---|
| ff_105C_1v95 | 17.28 | 0.0777 | 0.8481 | 0.9781 | 1.0413 | 1.0916 |
| fs_105C_1v95 | 20.00 | 0.0223 | 0.8103 | 0.9603 | 1.0300 | 1.0857 |
| sf_n40C_1v50 | 19.65 | 0.0285 | 0.7923 | 0.9533 | 1.0254 | 1.0832 |
| ss_n40C_1v50 | 22.88 | 0.0016 | 0.7528 | 0.9309 | 1.0112 | 1.0758 |
| tt_27C_1v80 | 19.88 | 0.0243 | 0.7984 | 0.9559 | 1.0271 | 1.0842 |

![Cross section against LET](cross_section.png)

## 10. Read stability

![Read butterfly at 1.5 V](butterfly.png)

## 11. Layout

Three blocks are drawn in the array's 124.0 um height, to be abutted with no routing: the row decoder (25.4 um x 124.0 um, 3152.8 um2), the column slice (5.0 um x 124.0 um, 620 um2, 16 of them) and the replica column (15.8 um x 124.0 um, 1959.2 um2), about 15 030 um2 in all before the control, replica timing and output latches. One bitcell is 5.0 um by 4.25 um. Each block is clean in DRC and matches its schematic in LVS in its own configuration (signoff/column.toml, signoff/replica_column.toml, signoff/row_decoder.toml).

| Column slice | Replica column | Row decoder |
|--------------|----------------|-------------|
| ![Column slice](column_layout.png) | ![Replica column](replica_column_layout.png) | ![Row decoder](row_decoder_layout.png) |
