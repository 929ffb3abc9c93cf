# Supply current

The macro testbench draws 289.95 uA from VDD at tt_27C_1v80, 1.8 V, against the specification's 300 uA, with alternating reads and writes at 50 MHz. A hand count of the charge that a read and a write must move (16 bitlines of about 110 fF written and restored, the read bitlines to the split, RBL to its trip, SAE, the wordlines, WLDUM, the latches and the Q loads) came to about 160 uA. Each block's supply branch is now measured, and every branch is set against a count of the nodes that it switches.

## 1. Supply branches

In `spice/kresram.spice` every block takes VDD through a 1 mohm resistor of its own (rmeter_control, rmeter_timing, rmeter_replica, rmeter_decoder, rmeter_array, rmeter_output), whose current the testbench reads. The drop is under 50 uV at the highest peak, and idd_ua was 289.96 uA with and without the meters (section 6). A 0 V source in the same place is the usual ammeter, but with KLU it made the macro transient more than ten times slower (50 ns of the pattern took over 13 minutes of CPU against 54 s), so resistors are used. The macro's port list stays as the specification gives it, so every testbench and the model's decks instantiate the macro unchanged. The top level is hand-written SPICE that no LVS reads today, and its LVS must treat the six meters as shorts once the top level is drawn.

The column slice has one VDD net for the cells, precharge, write driver and sense amplifier, and the input latches sit inside the control cell. Their shares are the channel currents of the PMOS devices on VDD, saved by name: in each extracted column the eight PMOS of the sense amplifier that have VDD on a channel terminal (latch pair, output precharge and keepers), and in each of the 22 input latches (kit dlxtn_1) the seven PMOS on VPWR. `tests/test_supply_probes.py` checks both lists against the extraction and the kit netlist. This route leaves out the gate overlap and junction charge that reach VDD through those devices, which on a test inverter was 3 % of its supply charge. Saving these 282 device currents did not change the run time.

The testbench prints the charge of each branch over one write (cycle 15, rising edge at 310 ns, the complement of row 1's word, so every cell flips) and the read after it (cycle 16, row 7), each from its rising edge to the next one. A cycle's charge therefore includes its own precharge and the input latches taking the next cycle's inputs. The branches are listed below.

| Branch | Figures | Content |
|--------|---------|---------|
| array | q_read_array_fc, q_write_array_fc | 16 column slices (cells, bitline load, precharge, write driver) less the sense amplifiers |
| sense | q_read_sense_fc, q_write_sense_fc | 16 sense amplifiers, PMOS channel currents |
| replica | q_read_replica_fc, q_write_replica_fc | replica column and its five segment drivers |
| decoder | q_read_decoder_fc, q_write_decoder_fc | predecoders, 16 wordline drivers, dummy wordline and its load |
| control | q_read_control_fc, q_write_control_fc | clock buffer, ACT, PCB, WDE, WLEN, RWLEN, less the input latches |
| timing | q_read_timing_fc, q_write_timing_fc | RBL detector, SAE driver, lead copy, WLEN reset |
| input | q_read_input_fc, q_write_input_fc | 22 input latches (CEN, WEN, A, D), PMOS channel currents |
| output | q_read_output_fc, q_write_output_fc | 16 output latches and drivers with the 20 fF Q loads |
| total | q_read_total_fc, q_write_total_fc | the macro's VDD |

## 2. Charge per cycle

The deck prints the charges with ngspice's meas, which integrates to the first time point past the window's end. With windows from one rising edge to the next, that point lay on the next edge, and at half the step (section 6) the read's total moved from 5898.5 fC to 5964.7 fC and the write's from 5999.8 fC to 6042.2 fC. The windows now run from 1 ns before each rising edge, where the macro is quiet.

The deck as committed was run at tt_27C_1v80, 1.8 V (`signoff sim signoff/kresram.toml macro --corner tt_27C_1v80 --at vdd=1.8`, 779 s of CPU, 2.96 GB), and the deck of that run again by hand at half the step (`.tran 0.05n t_stop 0 1n`, under signoff's start-up file, 832 s, 2.97 GB). Both figures are given below. The totals agree within 0.5 % and idd_ua to 0.001 %, but the branches do not: the read's control and input branches moved by 7 % and 6 %, and the write's decoder and control branches by 2 % and 3 %. The split between branches whose supplies meet through 1 mohm is therefore good to a few percent at this step, and the tables below are read to that.

| Branch | Read, 0.1 ns (fC) | Read, 0.05 ns (fC) | Write, 0.1 ns (fC) | Write, 0.05 ns (fC) |
|--------|-------------------|--------------------|--------------------|---------------------|
| array | 1100.8 | 1122.0 | 3993.9 | 3959.0 |
| sense | 598.0 | 596.1 | 330.7 | 330.6 |
| replica | 1099.4 | 1112.4 | 13.7 | -0.1 |
| decoder | 594.6 | 584.2 | 532.6 | 544.6 |
| control | 586.2 | 544.1 | 794.5 | 819.6 |
| timing | 1109.8 | 1083.8 | -7.6 | 1.1 |
| input | 470.0 | 498.3 | 377.6 | 377.0 |
| output | 415.5 | 405.6 | -1.1 | -0.1 |
| total | 5974.2 | 5946.5 | 6034.4 | 6031.7 |

The figures below were integrated, with interpolation at both ends, from the waveforms of the deck with the default gmin at tt_27C_1v80, 1.8 V (section 6), over the same windows. They agree with the committed deck's within the spread above. The mean is over all 16 reads and the 14 writes after the first three, each from its own rising edge.

| Branch | Read (fC) | Write (fC) | Mean read (fC) | Mean write (fC) |
|--------|-----------|------------|----------------|-----------------|
| array | 1106.2 | 3909.7 | 1094.0 | 3779.0 |
| sense | 598.0 | 330.7 | 596.7 | 295.4 |
| replica | 1104.3 | 0.4 | 1103.3 | 1.5 |
| decoder | 590.0 | 535.6 | 513.1 | 545.1 |
| control | 569.4 | 850.5 | 557.4 | 849.0 |
| timing | 1106.5 | 0.7 | 1107.0 | 0.0 |
| input | 470.9 | 377.7 | 490.0 | 347.3 |
| output | 415.6 | 2.0 | 347.4 | 0.3 |
| total | 5960.9 | 6007.4 | 5809.0 | 5817.7 |

The mean read and write together move 11.6 pC, which at 25 MHz of each is the 290 uA. Between the edges the macro draws no static current: in every window from 2 ns after an edge to the next edge the branches move less than 30 fC, so there is no fight between precharge and a write driver, or between any other pair of devices. In a write PCB crosses half the supply 0.80 ns after the rising edge and WDE 0.96 ns after it, and the precharge devices conduct 13 fC in all before they are off.

## 3. Count of the switched nodes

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

## 4. Where the current goes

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

The design target is 250 uA. Every item of section 4 is either a load that sets the read timing (SAE, the replica segments, RBL, the bitline load) or a clocked net that a cycle needs (PCB, WLEN, WDE, the wordlines and WLDUM). The attempts are listed below.

| Attempt | Change | idd_ua at tt_27C_1v80, 1.8 V | Kept |
|---------|--------|------------------------------|------|
| 0 | none, the deck on commit 55e351d | 289.95 | |
| 1 | the 16 data latches opened only when WEN is low (their gate from an or2_4 of LATCHN and WEN), so that they do not switch before a read | 287.28 | no |

Attempt 1 was a hand run of the tt_27C_1v80 deck with the control netlist changed, 256 of 256 bits right, standby unchanged (89.31 nA). It saves 2.7 uA, less than 1 %, and it makes the data inputs' setup time depend on WEN's, which the datasheet would have to state, so it is not kept. No attempt reached 250 uA, and 289.95 uA stands, held by the periphery's clocked loads of section 4.

The cuts that would reach 250 uA move the read timing or need the column slice redrawn, and are left for a later pass:

- Switching the bitline load out of the bitline during writes, through a device in series with its MIM that is on only in reads, would save about 1.44 pC a write (36 uA). The series device adds resistance to the load that sets the bitline slew, so the split, the model and both slices' layout move with it.
- Smaller isolation PMOS (2 um each) and tail NMOS (4 um) in the sense amplifier would cut SAE's 407 fF, but they set the sense timing and the offset.
- Ending the replica wordlines at the detector's trip would save at most 5 uA and needs a shorter path than the five stages now between the trip and RWL's fall.

## 6. Standby current

The standby current is taken in the same testbench after the pattern. CEN rises 1 ns after the pattern's end (671 ns), while CLK is low, and CLK is held low for 400 ns, then rises once (ignored, since CEN is high) and is held high for 400 ns. Every other input is held. idd_standby_na is the average of the macro's supply over the last 200 ns with CLK low, and idd_standby_clk_high_na over the last 200 ns with CLK high. CLK low is the state that a clock gate (the kit's dlclkp cells) holds when the clock is stopped, and it is the macro's state between cycles: precharge holds every bitline, RBL and every sense output at VDD, and the wordlines are off.

The whole run uses `.option gmin=1e-15`, so that the simulator's 1 pS across each junction does not stand in for leakage (design review, finding 8.5). Against the default gmin it left idd_ua, correct_bits and the run time as they were, and lowered the standby figure by 5 %, so in the whole macro the periphery's subthreshold leakage rather than gmin sets it. The runs are listed below, all at tt_27C_1v80, 1.8 V, by hand from the deck that `signoff sim signoff/kresram.toml macro --corner tt_27C_1v80` wrote, under signoff's start-up file.

| Run | idd_ua | correct_bits | Standby, CLK low (nA) | Standby, CLK high (nA) | CPU time | Points |
|-----|--------|--------------|-----------------------|------------------------|----------|--------|
| deck as on the previous commit, no meters and no standby | 289.96 | 256 | | | 728 s | 6281 |
| meters and standby, default gmin, with the probes of section 2 | 289.96 | 256 | 93.64 | 74.52 | 765 s | 6740 |
| meters and standby, gmin 1e-15 (the deck) | 289.95 | 256 | 89.30 | 70.13 | 772 s | 6740 |
| the deck, standby resumed with reltol 1e-6, vntol 1e-10, abstol 1e-15 | 289.95 | 256 | 89.29 | 70.07 | 1307 s | 7716 |
| the deck at half the step (`.tran 0.05n t_stop 0 1n`) | 289.95 | 256 | 89.36 | 70.07 | 905 s | 7309 |

The standby windows add 6 % to the run's CPU time. The run with tight tolerances after the pattern gave the same standby currents within 0.1 %, so node wander within the default tolerances does not limit them, and the deck keeps the default.

## 7. Corners

`signoff sim signoff/kresram.toml macro --corner C --at vdd=V` at each locked corner's own supply, and at 1.35 V at tt, gave the figures below on commit 55e351d, with the figures of the clean-clone run on commit 09f332f beside them. The supply row holds 300 uA at tt_27C_1v80 alone, so `signoff sim` reports it missed at ff_105C_1v95 and fs_105C_1v95 as it did before. The standby current follows the subthreshold leakage: it is highest at 105 C and lowest at -40 C, where it is set by the few devices that stay near their threshold.

| Corner | Supply | idd_ua | idd_ua on 09f332f | Standby, CLK low (nA) | Standby, CLK high (nA) | correct_bits | CPU time | Peak memory |
|--------|--------|--------|-------------------|-----------------------|------------------------|--------------|----------|-------------|
| tt_27C_1v80 | 1.8 V | 289.95 | 289.96 | 89.30 | 70.13 | 256 | 772 s | 2965 MB |
| ss_n40C_1v50 | 1.5 V | 237.99 | 237.97 | 28.75 | 12.30 | 256 | 887 s | 2966 MB |
| ff_105C_1v95 | 1.95 V | 346.85 | 346.86 | 20668 | 20646 | 256 | 759 s | 2964 MB |
| sf_n40C_1v50 | 1.5 V | 227.94 | 227.99 | 22.09 | 9.34 | 256 | 880 s | 2966 MB |
| fs_105C_1v95 | 1.95 V | 345.93 | 345.93 | 9676 | 9650 | 256 | 786 s | 2964 MB |
| tt_27C_1v80 | 1.35 V | 208.63 | 208.64 | 55.06 | 33.95 | 256 | 820 s | 2964 MB |

The tt figure at 1.8 V is the hand run of section 6, the deck on that commit. CPU time is that of the whole `signoff sim` command on a machine shared with other runs, and peak memory the largest resident size that `/usr/bin/time` recorded, in thousands of kilobytes.
