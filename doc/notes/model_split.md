# Split model against the extracted column

The model (`python/kresram/split_model.py`) integrates the cell and replica cell currents over each line's charge curve from the CLK edge, finds the RBL trip, adds the detector and SAE buffer delay for the RBL slope there, and reads the bitline at that time. Its parameters come from five block simulations made by the model_split testbench at the same corner: the cell and replica cell read current against bitline and wordline voltage (DC), the charge drawn from BL and RBL as each is pulled down (transient), the detector's DC trip, the detector and SAE buffer delay against RBL slope with SAE loaded by 16 sense amplifiers and the drawn SAE wire, and the wordline edges of one read with RBL held at VDD. The reference is the macro with the extracted column, reading row 0 once at each code, TRIM stepped between reads. Since the fourth attempt on the circuit of the second pass the split is read off the block run of the read bitlines instead of the integrated bitline (below).

## Block decks

Every block run and the reference is a plain ngspice deck in `benches/model/`, with its title line, its parameters as `.param` lines with default values, and its sweeps, measures and `wrdata` lines. `python/kresram/model_split.py` holds which runs are made, their parameters, and how each table is taken from the waveforms, and it runs each deck in the bench's folder under signoff (`blocks_1.5V/detector_7.sp` and so on). There the includes of `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$PDK_ROOT` are filled in from the environment, and a relative include is taken from beside the deck or else from the run folder. The run's parameters are placed as `.param` lines just before `.end`, because ngspice keeps the last value given to a parameter, and the supply enters as vdd in the same way over the header's own value. The waveforms of the runs are read by `python/kresram/waves.py`, which the testbenches' readback.py also uses.

Data that only the model can make is written into the run folder as an include: macro.spice (the SPICE levels above the drawn blocks), grids.inc (the gate levels of the DC decks, as control variables), the CLK and TRIM sources and the array contents of the wordline and reference runs, and the data wordline that the high-line run replays. Each deck writes its waveforms to a file of its own name, which is renamed after the run where a deck runs more than once (detector_7.txt, sense_0.txt, charge_fast.txt and charge_slow.txt). A rendered deck rerun by hand therefore writes detector.txt, and it must load signoff's start-up file like every hand rerun.

The decks and the parameters that each run sets are listed below.

| Deck | Block run | Parameters set for the run | Data include |
|------|-----------|----------------------------|--------------|
| replica_iv.sp | replica cell current against RBL and RWL, per cell of the drawn RWL4 segment | vdd | grids.inc |
| coupling.sp | gate capacitance from PCB, RWL and WL0 onto RBL and BL at 1 MHz | vdd | grids.inc |
| precharge.sp | RBL's precharge current against the line and PCB | vdd | grids.inc |
| trip.sp | DC transfer of the detector | vdd | |
| detector.sp | RBL slope, detector and SAE buffer delay, at eight codes | vdd, trim_code, sae_wire, t_stop | |
| charge.sp | BL and RBL charge on a 2 ns ramp (charge_fast), and on a ramp as slow as code 0's fall (charge_slow) | vdd, ramp_start, ramp | |
| sense.sp | the sense amplifiers' share of the split, at codes 0 and 15 | vdd, trim_code, c_bl, sae_wire, t_stop | |
| wordline.sp | wordline and PCB edges of free reads at codes 0 and 15 | vdd, t_stop | wordline_sources.inc |
| high_line.sp | cell 0 read on free bitlines under code 0's data wordline | vdd, shift, t_stop | high_line_wordline.inc |
| reference.sp | the macro reading row 0 once at each code | vdd, t_stop | reference_sources.inc |

The detector and sense decks share `replica_read.inc`, and the wordline and reference decks share `macro_bench.inc`. Rendered with the parameters of the clean-clone run on commit 09f332f, each deck gave that run's netlist once ngspice had expanded both (`listing expand`), but for three changes. The detector and sense decks drive the TRIM pins from `benches/trim_sources.inc`, where the generated text tied them to VDD or VSS. The sense deck's 16 bitline pairs are instances of one subcircuit, whose pull-down current is now computed from C_BL as rounded for its capacitors (4e-5 of the current at most). The coupling deck gives its .nodeset in eight lines.

The bench was then run at every locked corner (`signoff sim signoff/kresram.toml model_split --corner C`) and at the bound point (`signoff sim signoff/crossings.toml model_split --corner sf_n40C_1v95`) and set against the clean-clone run on commit 09f332f. The first runs of the decks took the supply as {vdd}, which ngspice reads 2.2e-16 V above a literal 1.5 V or 1.95 V (at 1.8 V the two agree). The model's SAE then moved by up to 0.16 ps, and the reference's CLK, which falls 1.2 times the model's SAE plus 0.4 ns after each rising edge and is written to 0.1 ps, moved by a step at some codes. At sf_n40C_1v50 that moved the transistors' split by up to 0.94 mV (code 10) and split_error_mv from 12.14 mV to 12.27 mV. The supply is therefore written as a number into each rendered deck, its own includes and the written sources, as the generated text had it. The table below gives the runs with that change.

| Corner | split_error_mv on 09f332f | split_error_mv from the decks | Largest change of the model's split | Largest change of the transistors' split |
|--------|---------------------------|-------------------------------|-------------------------------------|------------------------------------------|
| tt_27C_1v80 | 6.71 | 6.71 | 0.002 mV | 0.00 mV |
| ss_n40C_1v50 | 9.12 | 8.84 | 0.056 mV | 0.28 mV (code 3, 1.5 V) |
| ff_105C_1v95 | 7.33 | 7.32 | 0.002 mV | 0.03 mV (code 8, 1.95 V) |
| sf_n40C_1v50 | 12.14 | 12.14 | 0.005 mV | 0.62 mV (code 11, 1.5 V) |
| fs_105C_1v95 | 8.16 | 8.16 | 0.012 mV | 0.00 mV |
| sf_n40C_1v95 (crossings) | 7.20 | 7.21 | 0.002 mV | 0.11 mV (code 9) |

The tt row comes from the first runs, where {vdd} and a literal 1.8 V agree. The model's split is the same within 0.06 mV everywhere. At sf_n40C_1v50 the transistors' split is now the same to 0.05 mV at codes 0 to 10, and code 11's falling CLK edge, rounded to 0.1 ps, still lands one step away (74.4692 ns against 74.4693 ns), which moves codes 11 to 15 by up to 0.62 mV. The small remaining differences in the model's SAE come from the detector and sense decks, which drive the TRIM pins from sources where the generated text tied them. A reference of the clean-clone run at sf_n40C_1v50, rerun by hand with only code 8's falling edge moved by 0.1 ps, moved by up to 0.39 mV at codes 9 to 15, so the reference at its 0.02 ns step reproduces its split within about 0.5 mV to 1 mV where the bitlines fall fastest. The 0.5 mV sought is met at every code and corner but code 11 at sf_n40C_1v50 (0.62 mV).

## First attempts

The three attempts below were made at tt_27C_1v80, 1.8 V, against the 15 mV limit.

1. Charge curves from a 20 ns ramp, SAE loaded by 16 extracted columns, reference at a 0.1 ns step with 20 ns cycles, run by hand outside signoff: worst difference 56 mV (code 1), 25 mV at code 5 and under 14 mV at the other codes. The slow ramp lets the sense amplifier's inner nodes follow BL below the isolation PMOS threshold, which a read does not, so C_BL came out high where BL falls past about 0.8 V.
2. The same under signoff's start-up file, whose HSPICE mode moved every SAE edge about 300 ps earlier: worst 49.6 mV (code 1). The reference's wordline edge moved by up to 12 ps between identical reads at the 0.1 ns step, which gave up to 15 mV of scatter between neighbouring codes.
3. Charge ramp of 2 ns (about a read's bitline slope), reference at a 0.05 ns step with CLK high scaled with the code, SAE loaded by 16 sense amplifiers and the extracted SAE wire (`signoff sim signoff/kresram.toml model_split --corner tt_27C_1v80`): worst 26.8 mV (code 15), and the reference became smooth in the code. The model's SAE came 11 ps to 16 ps before the transistors' at every code. At ss_n40C_1v50 it came about 40 ps early, which is 34 mV at code 15. The same run showed DC convergence jumps in the cell current table at ss, where the cell was found flipped or balanced at scattered bitline points and the model's bitline stopped near 1.15 V (split 350 mV at codes 2 and 3, 990 mV off at code 0). The read cell's high node is now held at VDD in those sweeps, which a read leaves there, and no point jumps. Each nested sweep also took minutes under the simulator's HSPICE mode, so each wordline level is now its own sweep.

The remaining error is mostly a timing offset that does not depend on the code. It points at the detector delay, which is measured on linear RBL ramps and from the DC trip, and at the wordline edges, which come from a read with RBL held at VDD. Measuring the detector with RBL discharged by replica cells instead of a ramp is the next step.

## Fourth attempt: the edges of a read

The reference was read again with RBL, DONEB, WL0 and RWL0 saved, and the model's edges were set against it read by read (hand runs of the reference deck and the block decks at tt_27C_1v80, sf_n40C_1v50 and ss_n40C_1v50). Four faults were found, each a few picoseconds, which at a bitline slope of 1 mV/ps to 1.5 mV/ps add up to the missing split.

- Holding RBL at VDD in the wordline run moved ACT, RWLEN and both wordlines 6 ps to 12 ps earlier than in a free read, at a 0.05 ns step and at 0.01 ns alike. The wordlines now come from free reads at codes 0 and 15, each line held at its highest level once risen, and taken linearly in the code between the two reads, because RBL pulls the replica wordlines back harder at a fast code and DONEB falls earlier into the data wordline's edge (the replica wordline rose 18 ps later at code 15 than at code 0 at ss_n40C_1v50).
- On linear RBL ramps the detector and SAE buffer came 8 ps (tt) to 25 ps (sf) faster than in a read, where RBL slows as it nears the bottom. They are now timed on RBLs discharged by replica cells at eight codes, each code its own run, with DONEB also driving the control's RWLEN gate as in the macro.
- At the 0.05 ns step the data wordline's edge moved by up to 10 ps between identical reads at sf_n40C_1v50. The reference now runs at 0.02 ns with shorter cycles (CLK high 3 ns + 5 ns / (code + 1), low 4 ns), and the wordline run at 0.01 ns.
- The sense amplifiers add to the split while SAE rises to half the supply, up to 7 mV (about 2 % of the split at the fast codes). The model now adds this share, from a run in which the amplifiers sit on bitline pairs with set splits and SAE comes from the replica path.

The bitline itself was not at fault: the extracted column read alone, with a ramped wordline, fell within 5 mV of the model's bitline over the first 200 mV at tt_27C_1v80 and sf_n40C_1v50. SAE also lifts both bitlines of every column by 25 mV to 30 mV as it rises, which cancels in the split.

With these the worst difference at 1.5 V or 1.8 V, against the reference at 0.02 ns, fell from 26.8 mV to 14.4 mV at tt_27C_1v80 and to 11.7 mV at ss_n40C_1v50 (hand runs). At sf_n40C_1v50 it stayed at 30.7 mV (code 7): the model's SAE there comes up to 15 ps before the transistors', but DONEB to SAE is 5 ps to 9 ps longer in the macro than in the block runs (and than in a block run with SAE loaded by 16 drawn columns), and the bitline falls at 1.5 mV/ps there.

The bench itself (`signoff sim signoff/kresram.toml model_split` at each locked corner, commit 1001dc8) then gave 14.38 mV at tt_27C_1v80, 9.05 mV at ss_n40C_1v50, 17.93 mV at ff_105C_1v95 (code 4, model over), 26.39 mV at sf_n40C_1v50 (code 7, model under) and 22.53 mV at fs_105C_1v95 (code 0, where the split is 1.6 V). At code 15 the model is within 10 mV of the transistors at every corner. Two corners of five meet the 15 mV limit.

The detector runs first held all eight codes in one deck, each with its own 16 sense amplifiers. The kit's devices take about 1.6 MB each, so that deck held 4.2 GB, and eleven model runs at once ran the machine out of memory and the kernel ended seven of them. Each code is now its own run, with the 16 sense amplifiers as one instance of multiplicity 16, and the largest run of the bench is again the macro's.

The row model_split stays in signoff/pending with these records.

## The model on the circuit of the second pass

The longer access device, the wordlines that end after SAE and the two stages that hold SAE back changed every block the model is built from, and the slowest code's SAE moved from about 5.5 ns to about 9 ns after CLK at ss_n40C_1v50. The reference now gives CLK 4 ns + 8 ns / (code + 1) high, the detector runs stop at 11 ns, and the reference uses the read testbench's relative tolerance of 1e-4.

1. The model as it stood, with only the windows lengthened (`signoff sim signoff/kresram.toml model_split --corner tt_27C_1v80`, before the tolerance change): worst difference 24.26 mV at code 1, with the model over the transistors at every code (8.1 mV at code 15, 20.6 mV at code 8). The model's RBL trip and SAE came 5 ps to 100 ps early, so its bitline fell too fast rather than too long. The reference's bitlines, read against their level as WL0 rises, show why. The high bitline of each column, which the model held at VDD, sags while the wordline is up, because the read lifts the cell's low node and the high node then dips under the long pull-up, and the high bitline follows it through the access device. By SAE it had fallen about 38 mV at code 1, against 3 mV at code 15. Both bitlines also rise 25 mV to 30 mV as SAE rises, which cancels in the split.
2. The sag is now a block simulation of its own: cell 0 of the extracted column is read on free, precharged bitlines with the slow read's data wordline replayed on WL0, and BLB's fall from its level as WL0 passes a tenth of the supply is taken off the split at the model's SAE. At tt_27C_1v80, 1.8 V this run gave 3 mV at code 15's SAE, 7.5 mV at code 8's and 38.8 mV at code 1's. Taken off the first attempt's figures, that leaves differences of -14.6 mV to 13.1 mV, and the remaining error has the sign of the low bitline's own error, which is over at the fast codes and under at codes 0 to 2. The bench with this change, in the clean-clone run on commit 3e6c04a, gave 10.33 mV at sf_n40C_1v50 and 10.46 mV at ss_n40C_1v50, both met, 15.89 mV at tt_27C_1v80 (against 24.26 mV before), 22.56 mV at fs_105C_1v95 (code 1) and 44.82 mV at ff_105C_1v95 (code 0, model under at 1.5 V), so the row stays open with this as the best figure at those corners. At code 15 the model is within 7 mV everywhere. At ff and fs the model is under at codes 0 to 2, where BL falls below half the supply, and over by about 8 mV at the fast codes, which points at the cell current table at low bitline levels and at 105 C.

## Third attempt on the circuit of the second pass: precharge release and gate charge

The reference read at ff_105C_1v95, 1.95 V (clean-clone run on commit b12c94a) was set against the model's own RBL and bitlines, read by read. At code 0, RBL stood 32 mV above the model's from the moment the replica wordline rose and stayed there, so the model's trip came 97 ps early and its split at codes 0 to 2 fell 13 mV to 46 mV short. PCB is still rising as the replica wordlines rise (at ff_105C_1v95 it passes 90 % of the supply 50 ps after RWL0 passes half, at ss_n40C_1v50 80 ps after), so RBL is first lifted about 28 mV by the precharge devices' gate charge and then held by those devices while its cells begin to pull. The model started RBL at VDD with the precharge off. The data bitlines are lifted alike, but they cancel in the split, because WL0 rises after PCB has settled. WL0 itself lifts the low bitline by about 4 mV as it rises, which the model counted on the high bitline (in its sag) but not on the low one, so it was over by that much at every code.

The model now carries three more block simulations at the same corner and supply:

| Block run | What the model takes from it |
|-----------|------------------------------|
| Small-signal capacitance at 1 MHz from PCB onto a precharge that sits as on RBL, from a replica cell's wordline onto RBL, and from WL0 onto BL of the extracted column, each line held at VDD, at every gate level | Charge that each gate pushes onto its line as it rises, against the gate's level |
| DC sweep of the precharge current into RBL against line and PCB levels | RBL's precharge current while PCB rises, with PCB taken from the wordline run |
| RBL's charge on a ramp as slow as code 0's fall at the trip (from the detector runs) | A second charge curve, taken in log slope between the two ramps at the slope that a first pass finds at the trip |

The slow ramp is needed because the detector's input lifts RBL as its output swings, and in a slow fall this happens at a higher RBL level than on the fast ramp. At code 0 this was another 7 mV to 12 mV of RBL near the trip at ff_105C_1v95. The high bitline's sag is now taken from its level before WL0 rises, since the model counts WL0's charge on both bitlines.

With the new block runs made by hand on the block runs of commit b12c94a, the worst differences came to 11.6 mV at ff_105C_1v95, 16.1 mV at fs_105C_1v95, 12.2 mV at tt_27C_1v80, 10.9 mV at ss_n40C_1v50 and 8.8 mV at sf_n40C_1v50. The RBL trip now falls within 3 ps of the transistors' at codes 0 to 2 and within 5 ps at code 15 at ff_105C_1v95 and fs_105C_1v95, and SAE within 11 ps at every code. The bench (`signoff sim signoff/kresram.toml model_split`) gave 11.52 mV at ff_105C_1v95 and 16.37 mV at fs_105C_1v95, where code 0 (split 1.46 V, the bitline at 0.49 V) is 16.4 mV over with its SAE 8 ps late, and every other code is within 10 mV. Without the slow ramp's curve the same model left code 0 18.1 mV under at ff_105C_1v95. Weighting the wordline edges by the number of driven segments instead of the code made ss_n40C_1v50 worse (15.0 mV) and was dropped.

## DONEB to SAE in the macro and in the block run

The earlier finding that DONEB to SAE is 5 ps to 9 ps longer in the macro than in any block run was checked again at sf_n40C_1v50, 1.5 V, by reading DONEB, the SAE buffer chain inside the replica timing (DONE, SDB, DONES, SAEB, SAE) and the sense amplifier of column 0 in the macro against the detector block run. With the present decks the sign is the other way: DONEB to SAE is 7.7 ps (code 15) to 12.8 ps (code 1) shorter in the macro, so the model placed SAE that much too late. The source of the earlier sign was not traced. Table 1 gives the stage delays between half-supply crossings, in ps, from a copy of the reference at codes 0, 7 and 15 at a 0.01 ns step and from copies of the detector deck.

| Code | Run | DONEB to DONE | DONE to SDB | SDB to DONES | DONES to SAEB | SAEB to SAE | DONEB to SAE |
|------|-----|---------------|-------------|--------------|---------------|-------------|--------------|
| 0 | macro | 215.1 | 73.5 | 121.4 | 106.2 | 210.1 | 726.4 |
| 0 | block run | 214.6 | 80.3 | 123.1 | 106.4 | 216.7 | 741.0 |
| 0 | block run, NOR drives RWLEN | 215.1 | 73.5 | 121.5 | 106.4 | 216.8 | 733.2 |
| 7 | macro | 174.4 | 73.0 | 120.9 | 106.2 | 216.4 | 690.9 |
| 7 | block run | 173.9 | 80.0 | 122.9 | 106.4 | 216.8 | 700.0 |
| 7 | block run, NOR drives RWLEN | 174.4 | 72.8 | 121.0 | 106.4 | 216.8 | 691.4 |
| 15 | macro | 171.0 | 72.9 | 120.8 | 106.2 | 218.1 | 689.1 |
| 15 | block run | 170.6 | 80.0 | 122.9 | 106.4 | 216.8 | 696.7 |
| 15 | block run, NOR drives RWLEN | 171.3 | 72.8 | 120.8 | 106.4 | 216.8 | 688.2 |

Two causes were found. In the block run RWLEN came from an ideal source, and the control's NOR gate that DONE drives had nothing on its output, so that output fell in 26 ps and pulled DONE down by 20 mV to 50 mV through the gate's own coupling, which slowed DONE to SDB by 7 ps at every code. In the macro the NOR drives RWLEN, loaded by the five replica wordline drivers and the lead chain, and falls in 65 ps. The block runs now drive RWLEN from that NOR, with its other input (RWLX) stepped as in the control, which left the RBL slope and the detector delay within 0.2 ps and brought DONEB to SAE within 1 ps of the macro at codes 7 to 15. The second cause acts at codes 0 to 3 alone: in a slow read the low bitline is far down when DONEB falls (0.09 V at code 0), the isolation PMOS on that side is nearly off and puts less gate capacitance on SAE, and SAEB to SAE is 7 ps shorter than with the bitlines at VDD. The block run keeps its amplifiers' bitlines at VDD, so the model's SAE stays up to 7 ps late at those codes. The SAE load (265 fF to 270 fF in the macro against 267 fF), the DONEB edge, ACT and the step control were found alike in both. With the NOR driving RWLEN in every detector and sense run, the bench gave 15.88 mV at fs_105C_1v95 (from 16.37 mV), where code 0 is 15.9 mV over and every other code within 8.7 mV (`signoff sim signoff/kresram.toml model_split --corner fs_105C_1v95`).

## Result of the third attempt

In the clean-clone run of `.ci/run` on commit 7ea52b0 the bench gave 9.85 mV at ff_105C_1v95, 15.88 mV at fs_105C_1v95, 7.86 mV at sf_n40C_1v50, 10.11 mV at ss_n40C_1v50 and 10.47 mV at tt_27C_1v80, and the same comparison at sf_n40C_1v95, where CEIL_CODE is set, gave 8.24 mV (crossings.toml, row model_bound). Four corners of five and the bound point meet the 15 mV limit. At fs_105C_1v95 only code 0 misses: its split is 1.46 V, the read bitline is down to 0.49 V at SAE, the RBL trip is within 2 ps and SAE within 8 ps of the transistors', so the remaining 16 mV lies in the bitline's own fall at low levels and 105 C (the cell current table there, or the high bitline's sag over 4 ns), which was not traced. This is the third recorded attempt on the circuit of the second pass, and model_split stays in signoff/pending with 15.88 mV as its best figure.

The kept-code rule applied to the model of this run gives FLOOR_CODE = 15 and CEIL_CODE = 14, since code 14's largest model split is now 204.6 mV (sf_n40C_1v50, 1.95 V), just under 205 mV. The column gives 206.6 mV there. `rtl/kept_code.svh` keeps CEIL_CODE = 15 until the read testbench at code 14 at that point and the BIST with the new header have been run.

## Fourth attempt on the circuit of the second pass: the read bitlines from their own block run

**Failure.** At fs_105C_1v95 code 0 the model's split was 15.9 mV over the column's. Read against the reference of the clean-clone run on commit 7ea52b0, at DONEB the model's developed split was 1344.2 mV against the column's 1311.0 mV (33 mV high), while at ff_105C_1v95 it was 6 mV high and at ss_n40C_1v50 and sf_n40C_1v50 within 3 mV. The model's BL was 58 mV below the column's low line and its BLB 25 mV below the column's high line; 29 mV of each is the lift that PCB's release puts on both bitlines, which leaves the split alone. The other 29 mV is BL falling too far.

**Cause.** A transient of the extracted column alone at fs_105C_1v95 (cell 0 reading, WL0 stepped to VDD at 0.5 ns, both bitlines at VDD with the precharge off, 0.01 ns maximum step) against the model's integration of the DC current table on the ramp's charge curve, with the same wordline:

| Time (ns) | BL, transient (V) | BL, model (V) | Model less transient (mV) |
|-----------|-------------------|---------------|---------------------------|
| 1.8 | 1.2508 | 1.2492 | -1.6 |
| 2.2 | 1.0420 | 1.0370 | -5.0 |
| 2.6 | 0.8681 | 0.8422 | -25.9 |
| 3.0 | 0.7388 | 0.6758 | -63.1 |
| 3.4 | 0.6002 | 0.5341 | -66.1 |
| 4.2 | 0.3447 | 0.3077 | -37.0 |
| 5.0 | 0.1820 | 0.1611 | -20.9 |

Above 1.1 V the two agree within 2 mV. Between 1.0 V and 0.7 V the transient's BL falls as if its current were up to 30 % below the DC table's (37 uA against 53 uA at 0.8 V, taking the ramp's capacitance), and it draws that charge back below 0.6 V. Letting BLB float in the ramp run, rather than holding it at VDD, moved the model by less than 5 mV, so the charge that BL gives up late is not the ramp's curve but a rate-dependent load on BL as it passes 1 V, which a DC table on a 1 V/ns ramp cannot hold. Only the slow codes bring BL that low, and code 0 at fs_105C_1v95 brings it lowest while the split is still read off it.

**Fix.** The high bitline's block run (cell 0 of the extracted column on free, precharged bitlines, code 0's data wordline from the wordline run replayed on WL0, PCB released as in a read) already records BL beside BLB. The model now reads the split off that run, BLB less BL at the time t_0 + k (t_SAE - t_WL), where t_WL is when the code's data wordline crosses half the supply and t_0 the same in the block run, in place of integrating BL on the current table (`split_model.ReadLines`). k is the cell's current against the nominal cell's, 1 except in the BIST's dies, whose weaker cells follow the same fall k times slower (the same as scaling the current in the integration, for a wordline that is already up). RBL, the trip, t_SAE and the reference's windows do not change. The data cell's DC current table is no longer swept, and the replica cell's table is swept alone in its deck, which gives the same currents within 4e-15 A at fs_105C_1v95 in 1 s in place of the 64 s that both tables took beside the column.

**Result.** The changed model recomputed on the block runs of the clean-clone run on commit 7ea52b0 (their outputs unchanged, since no deck changed) against that run's reference gave, as worst of the 16 codes: ff_105C_1v95 6.39 mV (code 8), fs_105C_1v95 8.64 mV (code 0), sf_n40C_1v50 9.44 mV (code 7), ss_n40C_1v50 6.72 mV (code 15), tt_27C_1v80 5.57 mV (code 0), and 5.66 mV at sf_n40C_1v95 (crossings). The kept-code rule on the changed model at the five locked corners and six crossings of that run gives FLOOR_CODE = 15 and CEIL_CODE = 14 again, code 14 reaching 202.2 mV at most.

In the clean-clone run of `.ci/run` on commit 012b104, with the data cell's DC table no longer swept, model_split gave the same: 6.39 mV at ff_105C_1v95, 8.64 mV at fs_105C_1v95, 9.44 mV at sf_n40C_1v50, 6.72 mV at ss_n40C_1v50 and 5.57 mV at tt_27C_1v80, and 5.67 mV at sf_n40C_1v95 (crossings.toml, model_bound). The row is met at every locked corner and at the bound point, below the 8 mV design target at three corners of five. `make kept-code` on that run gives FLOOR_CODE = 15 and CEIL_CODE = 14, now in `rtl/kept_code.svh`, and the read testbench at code 14 at sf_n40C_1v95 gave 206.1 mV to 207.3 mV in the same run.

## The model on the drawn replica column

With the replica column and row decoder simulated from their extractions, model_split missed by 37.2 mV (ss_n40C_1v50) to 45.3 mV (ff_105C_1v95) in `make signoff` on commit 90581a1, at the slow codes, where the split is near 1 V. The model's RBL reached its trip 3 % to 4 % late at code 0 and about 1 % late at code 15, a fixed charge or current error rather than a timing one. Three changes were made, each in the model's block runs alone, so that every table comes from the circuit that the reference simulates.

1. RBL's precharge and PCB coupling runs held one precharge with both sides on the line, as the schematic replica column had. The drawn column has two, one in each slice, whose BLB side sits at VDD, so each equalizer is a second pull-up onto RBL. With both runs changed, `signoff sim signoff/kresram.toml model_split --corner ff_105C_1v95` gave 43.54 mV, and `signoff sim signoff/crossings.toml model_split --corner sf_n40C_1v95` 67.62 mV, so this was not the cause.
2. One drawn replica cell reads 80.05 uA at ff_105C_1v95, 1.95 V, against 76.57 uA for the schematic replica_cell, and 70.94 uA against 67.61 uA at tt_27C_1v80, 1.8 V (DC runs by hand under signoff's start-up file, RBL and the segment's wordline at VDD). The replica current table is now swept on the drawn replica column's RWL4 segment (rows 8 to 15) and divided by its 8 cells. The model alone at the locked corners (`signoff sim benches/extra_runs.toml model_corners`), set against the transistor splits of the run on 90581a1, then missed by at most 11.26 mV (ss_n40C_1v50), 10.21 mV (ff_105C_1v95), 15.05 mV (sf_n40C_1v50, code 7) and 7.29 mV (fs_105C_1v95), and the full comparison at sf_n40C_1v95 gave 10.57 mV.
3. The drawn segment's strap and lane couple about 0.2 fF more per cell from the replica wordline onto RBL than the schematic cell's gate (0.28 fF against 0.11 fF with the wordline low, 0.74 fF against 0.56 fF at half the supply, sf_n40C_1v50, 1.5 V, AC runs by hand). The wordline coupling is taken from the same segment. The same comparison then gave 8.90 mV, 7.32 mV, 12.52 mV (sf_n40C_1v50, code 7) and 8.18 mV.

The remaining error is the model's split lying 5 mV to 12 mV under the column's at mid codes at the cold corners. At sf_n40C_1v50, 1.5 V the model's SAE comes 6 ps after the reference's at code 7 (3083 ps against 3077 ps from CLK) and 17 ps after it at code 15, while its split is 12.5 mV and 9.7 mV low, so the error lies in the read bitlines' part of the model rather than in RBL. It was not traced further. The figures of the whole sign-off run are in the README.

## A runaway while the windows were changed

While the reference's windows were being changed, `reference_clock()` appended each high time to the list it was iterating over, so the wordline run's deck was never written and each Python process that built it (two model_split runs and the test runs of the same code) grew to 10 GB to 19 GB until the kernel ended it for want of memory. The loop now only reads the list, and `test_reference_clock_waits_past_the_model_sae` covers it.

## The command's length

At the locked corners model_split built the model at 1.5 V, at 1.95 V and at the corner's own supply, and then ran the reference, all in one command. At tt_27C_1v80, which has three supplies, that command took 34.3 minutes in the clean-clone run on commit be5c09c and 37.9 minutes on 83d990b, against the bench's limit of 40 minutes, and 26 to 32 minutes at the other corners. The submission of commit 3a257a5 failed CI after 7148 s with the last line of a configuration other than SIGNOFF PASS. CI's printout kept only the mismatch configuration's lines, so the failing row was not seen. Twenty minutes after that CI run ended, a single read run took 385 s of CPU (tt_27C_1v80, 1.5 V, under signoff's start-up file, beside at most two other runs), against 312 s beside seven other runs on be5c09c, and at that speed the command at tt_27C_1v80 would take 42 minutes.

The command is now two benches. model_split (`--own-supply`) builds the model at the corner's own supply and runs the reference, and model_ends (`--other-ends`) builds it at the other supply ends, for the kept-code rule, under a row of its own (model_codes at least 16). Together they make the same runs as before. At tt_27C_1v80 (`signoff sim`, side by side) they gave every field of that corner's model_split.csv in the run on be5c09c, split_error_mv 7.85 mV, in 25.4 and 15.9 minutes. The clean-clone run on commit 1959a30 gave all 176 rows of the five corners again, with model_split taking 27 to 31 minutes and model_ends 8 to 18 minutes on a machine that ran its testbenches up to 1.67 times slower than in the run on be5c09c (README, section 7).
