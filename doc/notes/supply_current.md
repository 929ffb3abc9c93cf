# Supply current

The macro testbench draws 298.45 uA from VDD at tt_27C_1v80, 1.8 V, against the specification's 300 uA, with alternating reads and writes at 50 MHz (clean-clone runs of `.ci/run` on commits d6e7dc0 and be5c09c). The figures of the sections below come from the run on commit b3c7684 (295.08 uA), before the timing chains of replica timing were enlarged against mismatch, which added 3.37 uA (design note on the sense timing). The kit standard cells of control and replica timing are simulated from the kit's layouts of those cells, extracted, and every other block as in the rest of the project. Each block's supply branch is measured, and section 4 sets the branches against a count of the nodes that they switch.

## 1. Kit cells' junctions and wiring

The kit's SPICE netlists of its standard cells give their transistors no junction areas (ad, as, pd, ps) and no wiring, and every testbench simulated the kit cells of control and replica timing from them. Those cells switch in every cycle. With them the macro testbench gave 289.95 uA. The Makefile's views target now runs `signoff extract` on each kit cell that control and replica timing use (signoff/kresram.toml lists them with `parasitics = "c"`) and writes `build/views/control.spice` and `build/views/replica_timing.spice`, each with those extracted cells ahead of the xschem netlist. The macro, read and model testbenches of kresram.toml, crossings.toml and benches/extra_runs.toml simulate both blocks from these views, and `tests/test_kit_views.py` checks that every kit cell in them is the extracted one. signoff applies `parasitics = "c"` to a kit cell that a deck instantiates itself (the testbenches' input buffers, were they listed), but inside a listed cell's schematic it keeps the kit's netlist (seen in the cells.spice of a read run), so the two blocks come in through the `netlist` key.

On the views, with the circuit unchanged, the pattern drew 309.74 uA (`signoff sim signoff/kresram.toml macro --corner tt_27C_1v80 --at vdd=1.8`, 579 s of CPU, 2.96 GB, with the testbench's CLK buffer extracted as well). Extracting one group at a time, with the others from the kit's netlists, gave the shares below.

| Kit cells extracted | idd_ua | Added |
|---------------------|--------|-------|
| none | 289.95 | |
| the 22 dlxtn_1 input latches | 302.55 | 12.6 uA |
| the other cells of control | 293.91 | 4.0 uA |
| the cells of replica timing | 292.23 | 2.3 uA |
| all | 309.74 | 19.8 uA |

Each dlxtn_1 buffers its own gate through two inverters, so 44 internal clock nodes and 22 gate inputs switched in every cycle. In the extracted cell the two internal clock nodes carry 1.89 fF and 1.38 fF of wire and the gate input 0.46 fF, besides the drain junctions that the plain netlist leaves out. The same view made the clocked paths slower. At ss_n40C_1v50, 1.5 V the read testbench gave clock to Q of 4.32 ns (3.75 ns before) and precharge after a write of 4.72 ns, over the 4.15 ns of its row, and at sf_n40C_1v50, 1.5 V precharge after a write took 4.36 ns and the split fell from 141.9 mV to 115.9 mV.

The input latches are now the project's own in_latch: a clocked inverter into a storage node, a keeper that is a clocked inverter from an inverted copy, and an output inverter of the kit latch's size. All 22 share one two-phase gate, LATCH (a nor2_2 of the buffered clock and PCB) and LATCHN (an inv_2), each line with 10 fF of estimated wire, so each latch adds four 0.42 um gates to the clock and has no clock node of its own. The CEN latch takes CLKB and the buffered clock. The storage, keeper and output nodes carry 1.5 fF, 1 fF and 1 fF of estimated wire, as the kit latch's extracted nodes do.

The latch change alone brought the current to 290.81 uA but left precharge after a write at 4.83 ns, so the precharge path was shortened at the same time. PCB is now a nor2_4 and an inv_8, in place of an or2_1 and a buf_8, and WRB, a nand2_4 of ACT and the inverted latched WEN, drives both WLEN and WDE (through an inv_4), in place of the ACTB inverter, the WR NOR and a buf_4. ACT, which now drives the PCB NOR and the WRB NAND as well, is a nor2_4 on an inv_2 clock inverter. The attempts are listed below. Each is a `signoff sim` of the macro testbench at tt_27C_1v80, 1.8 V and of the read testbench at ss_n40C_1v50, or a hand rerun of the read deck under signoff's start-up file where marked, on working copies with control's netlist changed and the testbench's CLK buffer extracted as well.

| Attempt | Change | idd_ua | At ss_n40C_1v50, 1.5 V | Kept |
|---------|--------|--------|------------------------|------|
| 1 | in_latch on a shared gate, 5 fF of gate wire | 290.81 | precharge after a write 4.83 ns | no |
| 2 | 1, with PCB from a nor2_4 and an inv_8 and WRB from a nand2_4 of ACT | 295.73 | clock to Q 4.75 ns, ACT slowed by its new loads | no |
| 3 | 2, with ACT a nor2_4 and CLKB an inv_2 | 297.59 | precharge after a write 3.81 ns (hand) | no |
| 4 | 3, with WRB a nand2_2 and 10 fF of gate wire | 297.00 | precharge after a write 3.82 ns, write done 4.36 ns | no |
| 5 | 4, with WDE an inv_4 on WRB and WRB a nand2_4 | 295.12 | precharge after a write 3.76 ns, write done 4.11 ns, clock to Q 4.24 ns | yes |

Attempt 5 removes three cells that switched in every cycle or every write, so it draws less than attempt 4 and completes a write sooner. In the clean-clone run on commit b3c7684 it draws 295.08 uA, and every row of the specification and of the design holds at every corner (README, section 3).

## 2. Supply branches

The macro testbench reads the macro from its own copy of the top level, `build/benches/kresram_metered.spice`, which `python/kresram/metered_top.py` writes from `spice/kresram.spice` with each block taking VDD through a 1 mohm resistor of its own (rmeter_control, rmeter_timing, rmeter_replica, rmeter_decoder, rmeter_array, rmeter_output). The testbench reads their currents. The shipped top level has no meters, and `tests/test_metered_top.py` checks that the copy differs from it only by the meters and each block's supply net. The drop is under 50 uV at the highest peak, and idd_ua was 289.96 uA with and without the meters on the design of section 4. A 0 V source in the same place is the usual ammeter, but with KLU it made the macro transient more than ten times slower (50 ns of the pattern took over 13 minutes of CPU against 54 s), so resistors are used. The macro's port list stays as the specification gives it, and every other testbench and the model's decks instantiate the shipped top level.

The column slice has one VDD net for the cells, precharge, write driver and sense amplifier, and the input latches sit inside the control cell. Their shares are the channel currents of the PMOS devices on VDD, saved by name: in each extracted column the eight PMOS of the sense amplifier that have VDD on a channel terminal (latch pair, output precharge and keepers), and in each of the 22 input latches the four PMOS on VDD (input, keeper, inverter and output). `tests/test_supply_probes.py` checks both lists against the extraction and the latch's netlist. This route leaves out the gate overlap and junction charge that reach VDD through those devices, which on a test inverter was 3 % of its supply charge.

The testbench prints the charge of each branch over one write (cycle 15, rising edge at 310 ns, the complement of row 1's word, so every cell flips) and the read after it (cycle 16, row 7), each from its rising edge to the next one. A cycle's charge therefore includes its own precharge and the input latches taking the next cycle's inputs. The branches are listed below.

| Branch | Figures | Content |
|--------|---------|---------|
| array | q_read_array_fc, q_write_array_fc | 16 column slices (cells, bitline load, precharge, write driver) less the sense amplifiers |
| sense | q_read_sense_fc, q_write_sense_fc | 16 sense amplifiers, PMOS channel currents |
| replica | q_read_replica_fc, q_write_replica_fc | replica column and its five segment drivers |
| decoder | q_read_decoder_fc, q_write_decoder_fc | predecoders, 16 wordline drivers, dummy wordline and its load |
| control | q_read_control_fc, q_write_control_fc | clock buffer, LATCH and LATCHN, ACT, PCB, WRB, WDE, WLEN, RWLEN, less the input latches |
| timing | q_read_timing_fc, q_write_timing_fc | RBL detector, SAE driver, lead copy, WLEN reset |
| input | q_read_input_fc, q_write_input_fc | 22 input latches (CEN, WEN, A, D) less their clocked gates, PMOS channel currents |
| output | q_read_output_fc, q_write_output_fc | 16 output latches and drivers with the 20 fF Q loads |
| total | q_read_total_fc, q_write_total_fc | the macro's VDD |

## 3. Charge per cycle

The deck prints the charges with ngspice's meas, which integrates to the first time point past the window's end. With windows from one rising edge to the next, that point lay on the next edge, and at half the step the read's total had moved from 5898.5 fC to 5964.7 fC and the write's from 5999.8 fC to 6042.2 fC. The windows now run from 1 ns before each rising edge, where the macro is quiet.

The figures at 0.1 ns come from the clean-clone run on commit b3c7684 at tt_27C_1v80, 1.8 V, and those at 0.05 ns from the deck of that run rerun by hand at half the step (`.tran 0.05n t_stop 0 1n`, under signoff's start-up file, 811 s of CPU, 2.96 GB). idd_ua was 295.08 uA and 295.07 uA, and the standby current 92.38 nA and 92.51 nA. The totals agree within 1.6 % and the branches within 5 % (the read's array branch), so the split between branches whose supplies meet through 1 mohm is good to a few percent at this step.

| Branch | Read, 0.1 ns (fC) | Read, 0.05 ns (fC) | Write, 0.1 ns (fC) | Write, 0.05 ns (fC) |
|--------|-------------------|--------------------|--------------------|---------------------|
| array | 1089.8 | 1039.1 | 3989.0 | 3991.8 |
| sense | 586.6 | 586.6 | 341.3 | 341.2 |
| replica | 1112.7 | 1079.4 | -2.6 | -0.1 |
| decoder | 598.5 | 595.4 | 544.0 | 547.6 |
| control | 786.9 | 779.5 | 1165.3 | 1120.4 |
| timing | 1220.6 | 1228.1 | 7.0 | 3.5 |
| input | 289.4 | 289.6 | 160.2 | 160.2 |
| output | 411.2 | 400.5 | 0.0 | 0.3 |
| total | 6095.5 | 5998.2 | 6204.2 | 6164.8 |

Against the design of section 4 (kit latches, kit cells from their plain netlists) the input branch fell from 470 fC to 289 fC in the read and from 378 fC to 160 fC in the write, and the control branch, which now drives the shared latch gate, rose from 586 fC to 787 fC and from 795 fC to 1165 fC. The timing branch, whose kit cells are now extracted, rose from 1110 fC to 1221 fC in the read.

## 4. Count of the switched nodes, design before the kit cells were extracted

The count below was made for the design on commit 55e351d, whose input latches were kit dlxtn_1 cells and whose kit cells were simulated from the kit's plain netlists (289.95 uA). Since then the input latches, the PCB path and the write path have changed (section 1), and the extracted kit cells add their junctions and wiring to every node that the count gives to a kit cell.

The table below sets each branch against C times V of the nodes that it charges from VDD, at 1.8 V. Gate capacitance is taken from the schematic widths at 1.7 fF per um for L = 0.15 um (the kit's 4.148 nm oxide, 8.3 fF/um2, with 0.245 fF/um of overlap on each side). MIM capacitance is the kit's 2 fF/um2 on the drawn plate grown by 0.15 um. Wire is from the extraction of the drawn blocks.

| Branch | Node | Capacitance | Source | Swing (V) | Read (fC) | Write (fC) |
|--------|------|-------------|--------|-----------|-----------|------------|
| array | 16 written bitlines | 107.3 fF each | bitline_cap run, tt | 1.80 | | 3090 |
| array | 16 cells flipped, MIM across Q and QB | 6.5 fF each | kit, 1.65 um plate | 3.60 | | 374 |
| array | 16 sense-amplifier latch nodes pulled down with the written bitline through the isolation PMOS, or discharged in a read, restored through the bitline | about 20 fF each | 5.5 fF extracted wire, latch gates | 1.80 | 576 | 576 |
| array | 16 read bitlines at SAE | 107.3 fF each | bitline_cap run | 0.17 | 292 | |
| sense | 16 sense outputs (S or SB) | 6.0 fF each | out_latch gates, 0.74 fF wire | 1.80 | 173 | |
| sense | latch regeneration, high node held | | remainder | | 425 | |
| replica | five segments, each a data wordline's gates and wire | | wordline_charge run, 100.5 fC to 101.1 fC | 1.80 | 505 | |
| replica | RBL, from 1.875 V to -0.075 V | 214.8 fF | bitline_cap run | 1.95 | 419 | |
| replica | five segment drivers' inverters | 18 fF each | schematic | 1.80 | 162 | |
| decoder | selected wordline | | wordline_charge run | 1.80 | 100 | 100 |
| decoder | WLDUM (13.44 um by 0.60 um gate, 3.2 um MIM, wire) | 103 fF | schematic, 6.36 fF extracted wire | 1.80 | 185 | 185 |
| decoder | two driver inverters' gates, predecoded lines | 56 fF | schematic | 1.80 | 172 | 172 |
| control | PCB (16 slices and the replica column) | 175 fF | schematic, 1.34 fF wire a slice | 1.80 | 315 | 315 |
| control | WLEN (17 NAND3 inputs) | 117 fF | schematic, 22.5 fF extracted wire | 1.80 | 210 | 210 |
| control | WDE (16 times two 4 um NMOS) | 246 fF | schematic, 1.73 fF wire a slice | 1.80 | | 442 |
| control | latch gate, clock buffer, ACT | 70 fF | kit cells | 1.80 | 126 | 144 |
| timing | SAE (16 amplifiers, 10.5 um of gate each) | 407 fF | schematic, 7.58 fF extracted wire a slice | 1.80 | 732 | |
| timing | SAEB (three inv_16 inputs) | 135 fF | kit cell | 1.80 | 243 | |
| timing | DONE chain and lead copy | 40 fF | kit cells | 1.80 | 72 | |
| input | internal clock nodes of 22 latches | 97 fF | kit cell | 1.80 | 175 | 175 |
| input | about ten latches toggling, with DL or AL | 20 fF each | kit cell, 3.89 fF D wire | 0.90 | 200 | 200 |
| output | Q rising on 5 bits, 20 fF load and driver drain | 23 fF each | bench | 1.80 | 207 | |
| output | latch nodes of 11 toggling bits | 5 fF each | schematic | 1.80 | 100 | |

By branch the count and the measurement compare as follows.

| Branch | Count, read (fC) | Measured, read (fC) | Count, write (fC) | Measured, write (fC) |
|--------|------------------|---------------------|-------------------|----------------------|
| array and sense | 1466 | 1704 | 4040 | 4240 |
| replica | 1086 | 1104 | 0 | 0 |
| decoder | 457 | 590 | 457 | 536 |
| control | 651 | 569 | 1111 | 851 |
| timing | 1047 | 1107 | 0 | 1 |
| input | 375 | 471 | 375 | 378 |
| output | 307 | 416 | 0 | 2 |
| total | 5389 | 5961 | 5983 | 6007 |

The count falls 10 % short of the measurement in a read and within 1 % of it in a write. The control branch comes out below its count because the gates are not all in strong inversion over the whole swing, and the rest of the difference in a read, about 0.57 pC or 14 uA, is crossing current in the output drivers, the sense amplifiers' regeneration and the decoder's inverters.

### Where the current went

The earlier count of about 160 uA left out most of the periphery. Per read and write, in microamperes at 25 MHz of each, the charge that it did not count is:

| Item | Charge per pair (pC) | Current (uA) |
|------|----------------------|--------------|
| SAE, SAEB and the DONE chain | 1.05 | 26 |
| Sense-amplifier latch nodes, in reads and in writes (restored through the bitlines) | 1.15 | 29 |
| Sense outputs and latch regeneration | 0.60 | 15 |
| PCB, WLEN and WDE | 1.49 | 37 |
| Replica segments and their drivers | 0.67 | 17 |
| Decoder internals and the predecoded lines | 0.34 | 9 |
| Input latches, clock and data | 0.75 | 19 |
| MIM of the flipped cells | 0.37 | 9 |
| Crossing current | 0.5 | 13 |

No single fault stands behind the difference. RBL's full discharge is real, 0.42 pC a read (10.5 uA), but only the part below the detector's trip (about 0.21 pC, 5 uA) is not needed, and the replica wordlines fall 0.39 ns after the trip at tt through five stages (DONEB, DONE, RWLEN, the segment NAND3 and inverter). The sense amplifier's reset dip after SAE falls costs nothing of its own: the latch node at 0 V shares with the read bitline (20 fF against 107 fF, from 1.63 V to 1.36 V) and the precharge restores both, which the node would need in any case. The largest single term remains the written bitlines, 3.09 pC a write (77 uA), of which the bitline load capacitor is 1.44 pC (36 uA).

## 5. Cutting the current

The design target is 250 uA. Every item of the count above is either a load that sets the read timing (SAE, the replica segments, RBL, the bitline load) or a clocked net that a cycle needs (PCB, WLEN, WDE, the wordlines and WLDUM). The attempts are listed below.

| Attempt | Change | idd_ua at tt_27C_1v80, 1.8 V | Kept |
|---------|--------|------------------------------|------|
| 0 | none, the deck on commit 55e351d | 289.95 | |
| 1 | the 16 data latches (then dlxtn_1) opened only when WEN is low (their gate from an or2_4 of LATCHN and WEN), so that they do not switch before a read | 287.28 | no |

Attempt 1 was a hand run of the tt_27C_1v80 deck with the control netlist changed, 256 of 256 bits right, standby unchanged (89.31 nA). It saves 2.7 uA, less than 1 %, and it makes the data inputs' setup time depend on WEN's, which the datasheet would have to state, so it is not kept. No attempt reached 250 uA. On that design 289.95 uA stood, and with the kit cells extracted and the changes of section 1 the macro draws 295.08 uA.

The cuts that would reach 250 uA move the read timing or need the column slice redrawn, and are left for a later pass:

- Switching the bitline load out of the bitline during writes, through a device in series with its MIM that is on only in reads, would save about 1.44 pC a write (36 uA). The series device adds resistance to the load that sets the bitline slew, so the split, the model and both slices' layout move with it.
- Smaller isolation PMOS (2 um each) and tail NMOS (4 um) in the sense amplifier would cut SAE's 407 fF, but they set the sense timing and the offset.
- Ending the replica wordlines at the detector's trip would save at most 5 uA and needs a shorter path than the five stages now between the trip and RWL's fall.

## 6. Standby current

The standby current is taken in the same testbench after the pattern. CEN rises 1 ns after the pattern's end (671 ns), while CLK is low, and CLK is held low for 400 ns, then rises once (ignored, since CEN is high) and is held high for 400 ns. Every other input is held. idd_standby_na is the average of the macro's supply over the last 200 ns with CLK low, and idd_standby_clk_high_na over the last 200 ns with CLK high. CLK low is the state that a clock gate (the kit's dlclkp cells) holds when the clock is stopped, and it is the macro's state between cycles: precharge holds every bitline, RBL and every sense output at VDD, and the wordlines are off.

The whole run uses `.option gmin=1e-15`, so that the simulator's 1 pS across each junction does not stand in for leakage (design review, finding 8.5). Against the default gmin it left idd_ua, correct_bits and the run time as they were, and lowered the standby figure by 5 %, so in the whole macro the periphery's subthreshold leakage rather than gmin sets it. The runs that chose these settings are listed below, on the design of section 4, all at tt_27C_1v80, 1.8 V, by hand from the deck that `signoff sim signoff/kresram.toml macro --corner tt_27C_1v80` wrote, under signoff's start-up file.

| Run | idd_ua | correct_bits | Standby, CLK low (nA) | Standby, CLK high (nA) | CPU time | Points |
|-----|--------|--------------|-----------------------|------------------------|----------|--------|
| deck as on the previous commit, no meters and no standby | 289.96 | 256 | | | 728 s | 6281 |
| meters and standby, default gmin, with the probes of section 2 | 289.96 | 256 | 93.64 | 74.52 | 765 s | 6740 |
| meters and standby, gmin 1e-15 (the deck) | 289.95 | 256 | 89.30 | 70.13 | 772 s | 6740 |
| the deck, standby resumed with reltol 1e-6, vntol 1e-10, abstol 1e-15 | 289.95 | 256 | 89.29 | 70.07 | 1307 s | 7716 |
| the deck at half the step (`.tran 0.05n t_stop 0 1n`) | 289.95 | 256 | 89.36 | 70.07 | 905 s | 7309 |

The standby windows add 6 % to the run's CPU time. The run with tight tolerances after the pattern gave the same standby currents within 0.1 %, so node wander within the default tolerances does not limit them, and the deck keeps the default.

## 7. Corners

The clean-clone run on commit b3c7684 gave the figures below at each locked corner's own supply and at 1.35 V at tt, with the figures of the run on commit 97d05d3 (kit latches, kit cells from their plain netlists) beside them. The supply row holds 300 uA at tt_27C_1v80 alone. The standby current follows the subthreshold leakage: it is highest at 105 C and lowest at -40 C, where it is set by the few devices that stay near their threshold. Each run of the macro testbench in that run took 11 minutes to 13 minutes of CPU and held 2.9 GB (README, section 7).

| Corner | Supply | idd_ua | idd_ua on 97d05d3 | Standby, CLK low (nA) | Standby, CLK high (nA) | correct_bits |
|--------|--------|--------|-------------------|-----------------------|------------------------|--------------|
| tt_27C_1v80 | 1.8 V | 295.08 | 289.95 | 92.38 | 73.62 | 256 |
| ss_n40C_1v50 | 1.5 V | 242.37 | 237.99 | 29.49 | 13.72 | 256 |
| ff_105C_1v95 | 1.95 V | 353.01 | 346.85 | 21513 | 21493 | 256 |
| sf_n40C_1v50 | 1.5 V | 231.58 | 227.94 | 22.88 | 10.84 | 256 |
| fs_105C_1v95 | 1.95 V | 353.64 | 345.93 | 10335 | 10309 | 256 |
| tt_27C_1v80 | 1.35 V | 212.12 | 208.63 | 56.78 | 36.22 | 256 |

Against the run on commit 97d05d3 the standby current rose by 3 % to 7 % with CLK low and by 5 % to 16 % with CLK high. The extracted kit cells' junctions and the input latches' standard-threshold devices both add leakage, and the share of each was not measured.
