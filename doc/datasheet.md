# kresram datasheet

## 1. Description

kresram is a 16-word by 16-bit single-port synchronous SRAM hard macro in SKY130 for the scratchpad of a radiation-tolerant payload processor. Each row is one word, so every access reads or writes all 16 bits. The bitcell is a 6T cell with a kit MIM capacitor between its storage nodes, which raises the critical charge of both nodes without strengthening the pull-ups. Sense enable comes from a replica bitline whose discharge is set by a 4-bit trim code, and each die is trimmed once by a BIST march at 1.5 V and 27 C.

Every figure below names the run that made it and its view: model (the Python split or upset model), schematic (leaf cells simulated as drawn in xschem) or extracted (the drawn column slice, replica column and row decoder simulated from their extracted netlists). Wherever control and replica timing are simulated, their kit standard cells come from the kit's layouts of those cells, extracted, with their junctions and internal wiring.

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

CEN, WEN, A and D pass through latches that are transparent while CLK is low and the wordlines are off, and are held from the rising edge. They must be stable from 9.7 ns before the rising edge until 1 ns after it, the timing of the read testbench, which changes them 1 ns after each rising edge in a cycle of 10.7 ns (5.3 ns high, 5.4 ns low). Shorter setup and hold times are not characterised. At ss_n40C_1v50, 1.5 V the latches close 0.56 ns to 0.95 ns after CLK (design note on the input latches), so inputs that change with the rising edge can be taken for the wrong cycle, and inputs launched by flip-flops on the macro's own clock edge need delay after them to hold for 1 ns, as the BIST's routed netlist has (section 5). A read drives Q within the clock-to-Q time and holds it until the next read. TRIM must not change while CLK is high.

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
| Clock | up to 90.9 MHz, CLK high at least 5.6 ns and low at least 5.4 ns (section 5) |
| Q load | 20 fF |

## 4. Trim procedure

TRIM sets how many replica cells (n = TRIM + 1) discharge the replica bitline, and so how long the bitlines discharge before SAE. TRIM = 15 is the fastest code with the smallest split. The BIST (`rtl/bist.sv`) runs March C- (up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0) over the 16 words in backgrounds 0x0000 and 0xFFFF at 1.5 V and 27 C, starting at TRIM = 15 and stepping one code slower after any failing read, until a code passes or code 0 fails. One code takes 323 cycles, so a die that passes at once is done in 6.5 us at 50 MHz. With p the fastest passing code, the BIST keeps p - (15 - FLOOR_CODE). It sets its flag when no code passes, when that result is below 0, or when it is below CEIL_CODE. The kept code is written once and used at every corner.

FLOOR_CODE is the fastest code whose model split is at least 105 mV at every corner, supply end and crossing, and CEIL_CODE the slowest whose model split stays at or below 205 mV with SAE at most 0.75 ns later than at FLOOR_CODE at 1.5 V everywhere, the room that clock to Q leaves under its 5 ns limit at the kept code (4.22 ns). `python/kresram/kept_code.py` derives both into `rtl/kept_code.svh`.

The codes in `rtl/kept_code.svh` are FLOOR_CODE = 15 and CEIL_CODE = 13, derived by `python/kresram/kept_code.py` from the model splits of the clean-clone run of `.ci/run` on commit b3c7684 at the five locked corners (both supply ends) and six crossings, with the replica column and row decoder drawn and the kit cells of control and replica timing extracted. Code 15's least model split is 114.7 mV (sf_n40C_1v50, 1.5 V) and code 13's largest 193.3 mV (sf_n40C_1v50, 1.95 V), while code 12 reaches 207.6 mV there. Earlier runs, whose kit cells came from the kit's plain netlists, gave CEIL_CODE = 14, because their splits were 3 % to 24 % larger. A nominal die passes at TRIM = 15 and keeps it, which is the code at which every timing row is closed on the extracted column (`benches/kept_trim.inc`). A die that needs one or two codes more margin keeps TRIM = 14 or 13 unflagged, and a die that needs more is flagged. bist_bench checks this on dies drawn from the model, and that `benches/kept_trim.inc` holds FLOOR_CODE and `benches/ceil_trim.inc` CEIL_CODE (0 failures in the clean-clone run on commit d6e7dc0).

The model splits of the runs on commits d6e7dc0 and be5c09c, which are the same, after the sense timing's chains were enlarged against mismatch (design note on the sense timing), give FLOOR_CODE = 15 and CEIL_CODE = 12 by the same rule, with code 15's least model split 107.8 mV and code 12's largest 204.3 mV. The header keeps CEIL_CODE = 13, and read_ceil stays at code 13: the read testbench at TRIM = 12 at sf_n40C_1v95 split 207.1 mV to 208.35 mV (`signoff sim signoff/crossings.toml read_ceil` on a working copy with that code, 4.7 CPU-minutes), over the 205 mV that the rule holds for a kept code, though inside the 220 mV limit. So code 12 fails the rule on transistors, where the model puts it 0.7 mV inside, and a die flags one code sooner than the model alone would allow.

CEIL_CODE is held on transistors where the model puts code 13's split highest: the read testbench at TRIM = 13 (`benches/read_ceil.sp`) on the extracted column at sf_n40C_1v95 gave 194.1 mV to 195.0 mV, inside the 90 mV to 220 mV of the specification (crossings.toml, row bitline_split_ceil, in the run on commit d6e7dc0), with clock to Q of at most 1.83 ns.

On the extracted column TRIM = 15 gives 108.2 mV to 172.4 mV at every locked point and supply end and 109.0 mV to 171.7 mV at the crossings, inside 105 mV to 205 mV (runs on commits d6e7dc0 and be5c09c).

The BIST chooses each die's code at 27 C, while the sense timing of a die moves with its mismatch, most when cold. The reads of the read testbench with the kit's mismatch on every device (`signoff/sense_mismatch.toml`, 20 samples at TRIM = 15, row 0 and row 15 each read in opposite words) read every word right at sf_n40C_1v50, 1.5 V, with splits of 105.43 mV to 149.39 mV (clean-clone run of `.ci/run` on commit be5c09c). A die that failed the BIST at TRIM = 15 would keep a slower code, with a larger split. The whole read testbench on the same dies at sf, 27 C, 1.5 V read every word right, so the BIST keeps TRIM = 15 on each of them, and at sf_n40C_1v50 it split 103.69 mV to 160.97 mV (clean-clone run on commit d6e7dc0).

## 5. Area, current and timing

The figures below come from the clean-clone run of `.ci/run` on commit be5c09c (`make test`, every configuration run whole), and are the same as in the run on commit d6e7dc0. The view of each is given in brackets.

| Quantity | Figure |
|----------|--------|
| Column slice | 5.0 um x 124.0 um (620 um2), bitcell 5.0 um x 4.25 um |
| Replica column, row decoder | 15.8 um x 124.0 um (1959.2 um2), 25.4 um x 124.0 um (3152.8 um2) |
| Array core | 121.2 um x 125.6 um (15,222.7 um2) |
| Clock to Q at 1.5 V, TRIM = 15 | 4.22 ns at ss_n40C_1v50 (extracted) |
| Least CLK high time | 5.6 ns, more than 1.3 x 4.22 ns from CLK to Q at ss_n40C_1v50, 1.5 V, where the last written cell takes 4.10 ns (extracted) |
| Least CLK low time | 5.4 ns, more than 1.3 x 3.76 ns to precharge every bitline, RBL and sense output within 10 mV of VDD after a write at ss_n40C_1v50, 1.5 V (extracted) |
| Shortest cycle | 11.0 ns (90.9 MHz), the least high and low times. The read testbench runs at 5.3 ns high and 5.4 ns low, with less room |
| Input setup and hold (CEN, WEN, A, D) | stable from 9.7 ns before the rising edge until 1 ns after it, the read testbench's timing at every corner (extracted); shorter times not characterised |
| Supply current, 50 MHz, alternating read and write, 1.8 V, 27 C | 298.45 uA (extracted) |
| Standby current, CEN high, CLK low, 1.8 V, 27 C | 92.8 nA (extracted) |
| Wordlines after SAE | at most 106.0 ps (extracted) |
| Bitline slope at SAE, 1.5 V | at most 0.533 mV/ps (extracted) |
| BIST after routing | setup slack 1.57 ns, hold slack 0.135 ns, no routing violation, with CEN, WEN, A and D held to the input timing of section 2 (flow at ss_n40C_1v44 and ff_n40C_1v95 with a 5 % derate, bist_flow in the same run, with the kept codes of section 4) |

The macro has two modes of supply current. Active, the figure above is the macro's VDD over the macro testbench's pattern, in which eight words and then their complements are written at 50 MHz and each is read three writes after its own write, with 20 fF on each Q (README, section 6). Data that changes every bit in every access draws more, over the specification's 300 uA: with words alternating between 0xFFFF and 0x0000, each written over its complement, so that every write flips all 16 cells of its row and D and Q change in all 16 bits in 15 of 17 writes and 15 of 16 reads, the same testbench gave 315.90 uA at tt_27C_1v80, 1.8 V, with all 256 bits right (`signoff sim` of the macro testbench on a working copy of the design with the sense timing mended against mismatch, with those words in `python/kresram/pattern.py` and rows 0, 1, 2, 4, 8, 15, 7 and 11 starting at the complement of their first word, 12.1 CPU-minutes, 2.93 GB). Before that mend it gave 312.56 uA (working copy of commit 2c958c9). In standby, CEN is high, CLK is held low and every other input is held, so precharge keeps every bitline, RBL and sense output at VDD and no wordline is on. The standby figures below come from the same testbench in the same run, averaged over the last 200 ns of 400 ns in that state, with the simulator's junction conductance lowered to 1e-15 S so that it does not stand in for leakage (design note on the supply current). With CLK held high instead the figures are 0.1 % to 54 % lower.

| Corner | Supply | Active, 50 MHz (uA) | Standby, CEN high, CLK low (nA) | Standby, CLK high (nA) |
|--------|--------|---------------------|---------------------------------|------------------------|
| tt_27C_1v80 | 1.8 V | 298.45 | 92.84 | 74.09 |
| tt_27C_1v80 | 1.35 V | 214.67 | 56.94 | 36.39 |
| ss_n40C_1v50 | 1.5 V | 245.23 | 29.49 | 13.72 |
| sf_n40C_1v50 | 1.5 V | 235.32 | 22.86 | 10.84 |
| ff_105C_1v95 | 1.95 V | 357.14 | 21653 | 21632 |
| fs_105C_1v95 | 1.95 V | 357.38 | 10392 | 10366 |

Each block's share of a read's and a write's charge is in the design note on the supply current. Most of the active current is the periphery's clocked nets (PCB, WLEN, WDE, SAE), the replica segments and RBL, and the written bitlines with their bitline load.

## 6. Results at every corner

Every row of the specification at every corner is listed below from the clean-clone run of `.ci/run` on commit be5c09c (`make test`, every configuration run whole), as `tools/datasheet.py` prints it from that run's values.csv. Where a row repeats at one point (several reads, or the least and largest of 30 mismatch samples), the range is given. signoff's values.csv marks every entry of this configuration as schematic, while the timing, split and function rows simulate the column from its extracted netlist, as the flat node names in their decks show.

| Row | Where | Figure | View |
|---|---|---|---|
| clock_to_q | tt_27C_1v80 vdd=1.5 | 3.016 to 3.028 ns | schematic |
| clock_to_q | ss_n40C_1v50 vdd=1.5 | 4.208 to 4.224 ns | schematic |
| clock_to_q | ff_105C_1v95 vdd=1.5 | 2.404 to 2.414 ns | schematic |
| clock_to_q | sf_n40C_1v50 vdd=1.5 | 3.744 to 3.763 ns | schematic |
| clock_to_q | fs_105C_1v95 vdd=1.5 | 2.89 to 2.901 ns | schematic |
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
| bitline_split | tt_27C_1v80 vdd=1.5 | 126.4 to 127.1 mV | schematic |
| bitline_split | tt_27C_1v80 vdd=1.95 | 155.2 to 155.9 mV | schematic |
| bitline_split | ss_n40C_1v50 vdd=1.5 | 126.6 to 127.8 mV | schematic |
| bitline_split | ss_n40C_1v50 vdd=1.95 | 161 to 162 mV | schematic |
| bitline_split | ff_105C_1v95 vdd=1.5 | 110.8 to 111.5 mV | schematic |
| bitline_split | ff_105C_1v95 vdd=1.95 | 139.6 to 140.2 mV | schematic |
| bitline_split | sf_n40C_1v50 vdd=1.5 | 128.5 to 130 mV | schematic |
| bitline_split | sf_n40C_1v50 vdd=1.95 | 171.5 to 172.4 mV | schematic |
| bitline_split | fs_105C_1v95 vdd=1.5 | 108.2 to 108.7 mV | schematic |
| bitline_split | fs_105C_1v95 vdd=1.95 | 135.7 to 136.1 mV | schematic |
| sense_offset | tt_27C_1v80, sigma of 30 samples | 7.349 mV | schematic |
| qcrit | tt_27C_1v80 vdd=1.5 | 19.88 fC | schematic |
| qcrit | ss_n40C_1v50 vdd=1.5 | 22.88 fC | schematic |
| qcrit | ff_105C_1v95 vdd=1.5 | 17.28 fC | schematic |
| qcrit | sf_n40C_1v50 vdd=1.5 | 19.65 fC | schematic |
| qcrit | fs_105C_1v95 vdd=1.5 | 20 fC | schematic |
| supply_current | tt_27C_1v80 | 298.4 uA | schematic |
| function_typical | tt_27C_1v80 | 256 | schematic |
| function_corners | tt_27C_1v80 | 256 | schematic |
| function_corners | ss_n40C_1v50 | 256 | schematic |
| function_corners | ff_105C_1v95 | 256 | schematic |
| function_corners | sf_n40C_1v50 | 256 | schematic |
| function_corners | fs_105C_1v95 | 256 | schematic |
| model_split | tt_27C_1v80 | 7.85 mV | schematic |
| model_split | ss_n40C_1v50 | 10.89 mV | schematic |
| model_split | ff_105C_1v95 | 8.31 mV | schematic |
| model_split | sf_n40C_1v50 | 13.95 mV | schematic |
| model_split | fs_105C_1v95 | 8.03 mV | schematic |
| bist_bench | tt_27C_1v80 | 0 | schematic |
| bist_reset | tt_27C_1v80 | 0 | configured |
| bist_route | tt_27C_1v80 | 0 | configured |
| bist_setup_slack | tt_27C_1v80 | 1.568 ns | configured |
| bist_hold_slack | tt_27C_1v80 | 0.135 ns | configured |
| qcrit_stretch | tt_27C_1v80 vdd=1.5 | 19.88 fC | schematic |
| qcrit_stretch | ss_n40C_1v50 vdd=1.5 | 22.88 fC | schematic |
| qcrit_stretch | ff_105C_1v95 vdd=1.5 | 17.28 fC | schematic |
| qcrit_stretch | sf_n40C_1v50 vdd=1.5 | 19.65 fC | schematic |
| qcrit_stretch | fs_105C_1v95 vdd=1.5 | 20 fC | schematic |
| function_1v35 | tt_27C_1v80 vdd=1.35 | 256 | schematic |
| wordline_at_sae | tt_27C_1v80 vdd=1.5 | 88.6 to 89.7 ps | schematic |
| wordline_at_sae | tt_27C_1v80 vdd=1.95 | 61.5 to 62.2 ps | schematic |
| wordline_at_sae | ss_n40C_1v50 vdd=1.5 | 82.4 to 83.9 ps | schematic |
| wordline_at_sae | ss_n40C_1v50 vdd=1.95 | 62.6 to 63.4 ps | schematic |
| wordline_at_sae | ff_105C_1v95 vdd=1.5 | 82.6 to 83.5 ps | schematic |
| wordline_at_sae | ff_105C_1v95 vdd=1.95 | 53.8 to 54.5 ps | schematic |
| wordline_at_sae | sf_n40C_1v50 vdd=1.5 | 55.1 to 56.3 ps | schematic |
| wordline_at_sae | sf_n40C_1v50 vdd=1.95 | 47.4 to 48.2 ps | schematic |
| wordline_at_sae | fs_105C_1v95 vdd=1.5 | 104.9 to 106 ps | schematic |
| wordline_at_sae | fs_105C_1v95 vdd=1.95 | 72.3 to 73 ps | schematic |
| bitline_slew | tt_27C_1v80 vdd=1.5 | 0.401 to 0.402 mV/ps | schematic |
| bitline_slew | ss_n40C_1v50 vdd=1.5 | 0.389 mV/ps | schematic |
| bitline_slew | ff_105C_1v95 vdd=1.5 | 0.403 mV/ps | schematic |
| bitline_slew | sf_n40C_1v50 vdd=1.5 | 0.53 to 0.533 mV/ps | schematic |
| bitline_slew | fs_105C_1v95 vdd=1.5 | 0.291 to 0.292 mV/ps | schematic |
| precharge_after_write | tt_27C_1v80 vdd=1.5 | 2.741 to 2.842 ns | schematic |
| precharge_after_write | tt_27C_1v80 vdd=1.95 | 1.864 to 1.888 ns | schematic |
| precharge_after_write | ss_n40C_1v50 vdd=1.5 | 3.733 to 3.756 ns | schematic |
| precharge_after_write | ss_n40C_1v50 vdd=1.95 | 2.155 to 2.191 ns | schematic |
| precharge_after_write | ff_105C_1v95 vdd=1.5 | 2.237 to 2.281 ns | schematic |
| precharge_after_write | ff_105C_1v95 vdd=1.95 | 1.661 to 1.679 ns | schematic |
| precharge_after_write | sf_n40C_1v50 vdd=1.5 | 3.409 to 3.413 ns | schematic |
| precharge_after_write | sf_n40C_1v50 vdd=1.95 | 1.958 to 1.993 ns | schematic |
| precharge_after_write | fs_105C_1v95 vdd=1.5 | 2.622 to 2.682 ns | schematic |
| precharge_after_write | fs_105C_1v95 vdd=1.95 | 1.88 to 1.901 ns | schematic |
| precharge_after_read | tt_27C_1v80 vdd=1.5 | 2.067 to 2.075 ns | schematic |
| precharge_after_read | tt_27C_1v80 vdd=1.95 | 1.413 to 1.416 ns | schematic |
| precharge_after_read | ss_n40C_1v50 vdd=1.5 | 2.873 to 2.877 ns | schematic |
| precharge_after_read | ss_n40C_1v50 vdd=1.95 | 1.652 to 1.654 ns | schematic |
| precharge_after_read | ff_105C_1v95 vdd=1.5 | 1.667 to 1.669 ns | schematic |
| precharge_after_read | ff_105C_1v95 vdd=1.95 | 1.245 to 1.249 ns | schematic |
| precharge_after_read | sf_n40C_1v50 vdd=1.5 | 2.667 to 2.672 ns | schematic |
| precharge_after_read | sf_n40C_1v50 vdd=1.95 | 1.523 to 1.523 ns | schematic |
| precharge_after_read | fs_105C_1v95 vdd=1.5 | 1.907 to 1.91 ns | schematic |
| precharge_after_read | fs_105C_1v95 vdd=1.95 | 1.382 to 1.386 ns | schematic |
| supply_current_kit_layouts | tt_27C_1v80 | 298.4 uA | schematic |

## 7. Split against trim code

The model (`python/kresram/split_model.py`) takes its parameters from block simulations at each corner and is compared with the macro reading row 0 once at each code (model_split in the same run). The split is read off the block run of the read bitlines (cell 0 of the extracted column on free bitlines under the read's own data wordline) at the time that the replica path sets. The worst difference over the 16 codes is given below. The row model_split (at most 15 mV) is met at all five corners, at worst 12.00 mV (sf_n40C_1v50, code 7, the model low), and at sf_n40C_1v95, where CEIL_CODE is set, the model is within 7.84 mV of the column at every code (crossings.toml, row model_bound, same run). With the replica column drawn, the model's replica current and wordline coupling come from the drawn segment (design note on the split model).

| Corner | VDD (V) | Code 15 model (mV) | Code 15 transistors (mV) | Worst difference (mV) |
|---|---|---|---|---|
| ff_105C_1v95 | 1.95 | 141.4 | 140.1 | 8.3 |
| fs_105C_1v95 | 1.95 | 136.6 | 136.0 | 8.0 |
| sf_n40C_1v50 | 1.5 | 122.0 | 129.6 | 13.9 |
| ss_n40C_1v50 | 1.5 | 120.1 | 127.6 | 10.9 |
| tt_27C_1v80 | 1.8 | 146.0 | 146.4 | 7.8 |

In the plot the lines are the model and the points the extracted column.

![Split against code](split_code.png)

## 8. Read errors

The tables of this section and the next, and the plots, were written by `tools/datasheet.py` from the clean-clone run of `.ci/run` on commit be5c09c (offset mean -1.97 mV and sigma 7.35 mV of its 30 sense_offset samples).

The table gives the probability that one column reads a word wrong, and the yield of a die of 16 columns, against the model's split at tt_27C_1v80 (model, model_split of the same run). The sense offset has the mean and sigma above, and the read cell's current an estimated relative sigma of 5 % from the kit's matching constant, which was not simulated. Every column of a die also shares the die's sense-timing spread, a relative sigma of 5.8 % of the split, which is the spread of the die's mean split over the 20 samples of read_mismatch at sf_n40C_1v50, 1.5 V in the same run (`signoff/sense_mismatch.toml`), and each figure is averaged over it. The spread was not measured at tt_27C_1v80.

| Code | Split 1.5 V (mV) | P(column) 1.5 V | Die yield 1.5 V | Split 1.95 V (mV) | P(column) 1.95 V | Die yield 1.95 V |
|---|---|---|---|---|---|---|
| 0 | 1405 | 5.96e-88 | 1.000000 | 1723 | 2.68e-88 | 1.000000 |
| 1 | 875 | 2.62e-86 | 1.000000 | 1032 | 4.59e-87 | 1.000000 |
| 2 | 591 | 4.84e-83 | 1.000000 | 714 | 6.03e-85 | 1.000000 |
| 3 | 451 | 2.59e-78 | 1.000000 | 548 | 4.90e-82 | 1.000000 |
| 4 | 368 | 1.48e-71 | 1.000000 | 448 | 4.25e-78 | 1.000000 |
| 5 | 311 | 9.70e-65 | 1.000000 | 379 | 1.11e-72 | 1.000000 |
| 6 | 270 | 1.48e-58 | 1.000000 | 329 | 4.17e-67 | 1.000000 |
| 7 | 238 | 4.46e-53 | 1.000000 | 291 | 7.08e-62 | 1.000000 |
| 8 | 214 | 1.22e-48 | 1.000000 | 263 | 2.05e-57 | 1.000000 |
| 9 | 194 | 1.31e-44 | 1.000000 | 239 | 2.89e-53 | 1.000000 |
| 10 | 177 | 4.28e-41 | 1.000000 | 219 | 1.42e-49 | 1.000000 |
| 11 | 163 | 5.21e-38 | 1.000000 | 202 | 2.76e-46 | 1.000000 |
| 12 | 151 | 2.04e-35 | 1.000000 | 188 | 1.95e-43 | 1.000000 |
| 13 | 141 | 4.53e-33 | 1.000000 | 176 | 6.92e-41 | 1.000000 |
| 14 | 132 | 5.96e-31 | 1.000000 | 166 | 1.35e-38 | 1.000000 |
| 15 | 124 | 5.07e-29 | 1.000000 | 156 | 1.57e-36 | 1.000000 |

## 9. Single-event upsets

Each storage node has a rectangular sensitive volume at the drain that collects when the node is struck (the off NMOS drain with the access junction for a high node, 0.80 um x 0.565 um x 1.0 um, and the off PMOS drain for a low node, 0.42 um x 0.285 um x 0.5 um, design note on upsets). Chords through each box are drawn with isotropic incidence and a fixed seed, 10.3 fC/um per MeV.cm2/mg is deposited along each, and a chord upsets where its charge reaches that node's Qcrit from bitcell_qcrit at the same corner. The table gives the cross section per bit, averaged over both stored values (model, Qcrit schematic, the clean-clone run of `.ci/run` on commit d6e7dc0). Each figure has a statistical error under 0.0004 um2.

| Corner | Least Qcrit (fC) | LET 1.83 | LET 10.2 | LET 18.5 | LET 30.4 | LET 60 |
|---|---|---|---|---|---|---|
| ff_105C_1v95 | 17.28 | 0.0777 | 0.8481 | 0.9781 | 1.0413 | 1.0916 |
| fs_105C_1v95 | 20.00 | 0.0223 | 0.8103 | 0.9603 | 1.0300 | 1.0857 |
| sf_n40C_1v50 | 19.65 | 0.0285 | 0.7923 | 0.9533 | 1.0254 | 1.0832 |
| ss_n40C_1v50 | 22.88 | 0.0016 | 0.7528 | 0.9309 | 1.0112 | 1.0758 |
| tt_27C_1v80 | 19.88 | 0.0243 | 0.7984 | 0.9559 | 1.0271 | 1.0842 |

The plot draws the same model on log axes over LET 1 to 100 MeV.cm2/mg, the tabled LETs marked. The cross section saturates at 1.145 um2 a bit, a quarter of each struck box's surface averaged over both stored values, the figure at which every chord through a box upsets its node (dashed line).

![Cross section against LET](cross_section.png)

## 10. Read stability

![Read butterfly at 1.5 V](butterfly.png)

## 11. Layout

Three blocks are drawn in the array's 124.0 um height and abutted with no routing into the array core: the row decoder (25.4 um x 124.0 um, 3152.8 um2), the column slice (5.0 um x 124.0 um, 620 um2, 16 of them) and the replica column (15.8 um x 124.0 um, 1959.2 um2). Two met3 straps above them join every block's VDD and VSS, so the core is 121.2 um x 125.6 um (15,222.7 um2) before the control, replica timing and output latches. One bitcell is 5.0 um by 4.25 um. Each block is clean in DRC and matches its schematic in LVS in its own configuration (signoff/column.toml, signoff/replica_column.toml, signoff/row_decoder.toml), and so is the core over every abutment (signoff/core.toml).

| Column slice | Replica column | Row decoder |
|--------------|----------------|-------------|
| ![Column slice](column_layout.png) | ![Replica column](replica_column_layout.png) | ![Row decoder](row_decoder_layout.png) |

![Array core](core_layout.png)
