# Data wordline after sense enable

In the first whole-macro read (read testbench, tt_27C_1v80, 1.5 V) every bit read at random. The data wordline rose at 12.3 ns, after SAE at 12.2 ns, so the sense amplifiers fired on equal bitlines. The lead copy in replica_timing held the detector, the SAE NAND and buffer and a 72 fF stand-in load, and the lead path then added an AND gate, the WLEN OR gate and the wordline driver, so t_lead came to about 1.0 ns. The replica bitline meanwhile fell to its trip point within 0.15 ns of the replica wordline, because the cell's read current is about 100 uA at 1.5 V, about twice the plan's estimate.

The lead copy was cut to the input inverter, the detector copy and four inverters, with the AND gate and WLEN OR gate standing for the SAE NAND and buffer. The SAE driver was raised from inv_8 to inv_16 with a nand2_4, because 16 amplifiers load SAE with about 220 fF and inv_8 took 0.58 ns from DONEB to SAE. The same read then gave a split of 145 mV to 193 mV at tt_27C_1v80 across 1.5 V and 1.95 V.

# Bitline split over corners

The split is set by three things that were tried in turn, each with the read testbench at tt_27C_1v80 (1.5 V and 1.95 V):

1. Lead copy without the SAE NAND, buffer and load stand-in, RBL load of two bitline_load cells with both capacitors on RBL: split 97 mV to 135 mV.
2. Three bitline_load cells on RBL: 199 mV to 242 mV, over the 220 mV limit at 1.95 V.
3. Two and a half (one capacitor of the third cell on RBL): 143 mV to 193 mV.

At the other corners the third setting gave 85 mV to 88 mV at ff_105C_1v95 run at 1.5 V and up to 255 mV at ss_n40C_1v50 run at 1.95 V (whole sign-off run on a clean clone), so the row was still missed at both ends, with a spread of 2.9 times against the window's 2.4. The bitline slews at 0.76 mV/ps to 1.43 mV/ps at 1.5 V, against the plan's 0.15 mV/ps to 0.6 mV/ps, so the difference between the detector delay and the lead weighs heavily.

Most of the spread came from supply. The detector was a skewed static inverter whose NMOS grew stronger with VDD, so it tripped further below VDD at 1.95 V. The detector node is now cleared by an NMOS while CLK is low and held only by a weak keeper (0.42/4) from DONEB, with the same change in the lead copy, so it trips close to one PMOS threshold below VDD at either supply. The remaining settings were then found with the read testbench at all five corners and both supplies:

4. New detector with a 0.42/2 keeper, lead copy of four inverters, two and a half bitline_load cells, TRIM = 11: 143 mV to 336 mV, a spread of 2.35 times.
5. Lead copy cut to two inverters, two bitline_load cells, TRIM = 15: 134 mV to 302 mV.
6. One bitline_load cell, TRIM = 12: 79 mV to 201 mV.
7. One bitline_load cell, TRIM = 11: 90.0 mV to 222.5 mV.
8. Keeper lengthened to 4 um: 93.2 mV (ff_105C_1v95, 1.5 V) to 217.3 mV (sf_n40C_1v50, 1.95 V), inside the window at every point with about 3 mV to spare at each end.

The margin is thin, so the split must be checked again once the column is drawn and its capacitances replace the estimates. A slower bitline, from a lower cell read current or a larger bitline load within the supply-current row, would widen it.

# Bitline split with the capacitor corner crossed

The settings above put RBL on both capacitors of a bitline_load, so C_RBL carried about twice the MIM of BL against a similar junction and wire part, and the replica wordlines' dummy loads were MIM. With the MIM corner crossed against the MOS corner the read testbench gave 81.1 mV (fs, 105 C, 1.5 V, low capacitance) and 245.8 mV (sf, -40 C, 1.95 V, high capacitance). RBL now carries exactly twice each part of BL's load: one bitline_load with both sides on RBL, one precharge with both sides, two write drivers and two sense amplifiers held off with their other side at VDD, 16 more replica cells with their wordline low, and twice the extracted wire of BL. Each replica wordline segment carries one NMOS gate for the access gates of the data wordline that it lacks and the extracted wordline wire. The charge run (`signoff sim benches/extra_runs.toml bitline_cap`, tt_27C_1v80) gives C_BL = 109.8 fF over a 0.25 V swing and C_RBL = 210.1 fF down to half the supply, a ratio of 1.91.

The detector is now a CMOS inverter (1.26/0.15 PMOS, 0.42/0.15 NMOS) that trips near half the supply, with the same inverter in the lead copy. On the schematic at TRIM = 11 this gave 121 mV to 152 mV at 1.5 V at every corner and crossing, against 93 mV to 129 mV before, but 167 mV to 244 mV at 1.95 V.

# Bitline split on the extracted column

The extracted column carries 29.1 fF of wire on BL (the estimate was 11.2 fF) and 7.6 fF on SAE in every column, so SAE fired later behind its single inv_16 and the window between the data wordline and SAE grew. The attempts below were made with `signoff sim` of a copy of the read testbench cut to its first read (row 0), at the five locked corners at 1.5 V and 1.95 V and at four crossings (fs 105 C 1.5 V and ff 105 C 1.5 V with low and high capacitance, sf -40 C 1.95 V and ss -40 C 1.95 V with high and low), extracted column. The target is a split between 105 mV and 205 mV at one code everywhere.

1. Inverter detector and single inv_16 SAE driver, as on the schematic: TRIM = 15 gave 124.6 mV (fs, 1.5 V) to 340 mV (sf, 1.95 V). At high codes the split hardly moves with the code, because the difference between the SAE chain and the wordline chain dominates the window, and a slow PMOS delays SAE most.
2. RWL started through a copy of the AND and OR gates that start WLEN, and the lead copy extended by a copy of the SAE NAND and a quarter-size SAE inverter into four sense amplifiers' gates: TRIM = 11 gave 107 mV to 306 mV. The copy tracks the gates, but not the detector's trip at slow PMOS.
3. SAE driven by a nand2_8 into three inv_16 in parallel, lead as before: TRIM = 15 gave 124.3 mV to 211.2 mV on the first read, a spread of 1.70. The whole read testbench at the locked corners (`signoff sim signoff/kresram.toml read`) gave 101.9 mV to 211.5 mV. The low figure is the read of row 15 that follows a read at sf_n40C_1v50, 1.5 V, where the lead copy's output came 40 ps later than in the read after a write and WL15 rose 41 ps later than WL0 had, against 20 ps for SAE.

Other settings were tried along the way and dropped. A detector of 0.42/0.42 or 3/0.42 moved the whole spread rather than narrowing it (2.08 and 2.35). Two more inverters or an 8 fF load in the lead cut the split by 65 mV to 130 mV at 1.5 V, which makes the lead too sensitive to tune. An RC delay in the lead loaded the copy inverter so much that the wordline pulse vanished. Firing SAE only after the dummy wordline falls, so that the split is set by the wordline pulse, gave 300 mV to 860 mV, because the wordline turns off about 600 ps after DONEB.

Setting 3 is kept at TRIM = 15, which meets the specification's 90 mV to 220 mV at every corner, supply end and crossing. No code holds 105 mV to 205 mV everywhere: TRIM = 14 reached 226 mV at sf, 1.95 V. This is listed in signoff/pending as kept-code. The remaining spread comes from the detector's trip, which moves down when the PMOS is slow, and from the lead copy, which is a chain of gates that does not follow the detector's slow input.

4. RBL's wire cut from twice BL's extracted wire to 1.6 times (46.6 fF against 58.2 fF), so that RBL falls about 5 % sooner: the read testbench at sf_n40C_1v50 (`signoff sim signoff/kresram.toml read --corner sf_n40C_1v50 --at vdd=1.5,1.95`, TRIM = 15) gave 194.6 mV to 202.5 mV at 1.95 V, under 205 mV, but 93.1 mV at 1.5 V in the read of row 15 after a read, 3 mV from the 90 mV floor. This centres the split less well in the specification's window than setting 3, which had 11.8 mV and 8.8 mV to spare in the clean-clone run on commit 9d68451, so RBL keeps twice BL's wire.

# Sense timing with the long access device

The second pass cut the cell's read current by lengthening the access device to 0.60 um at 0.42 um width (the pull-up went to 0.45 um to keep the write margin), so that the bitline slews at most 0.6 mV/ps and the replica discharge takes a larger part of the sense window. The replica wordline segments' dummy gates and the dummy wordline follow the new access gate. The attempts below were hand runs of the read testbench at a 0.02 ns step, with signoff's start-up file, on the extracted column of the first cell with its access and pull-up devices resized, because the redrawn cell was extracted only at the end. Each figure is the read of row 0 (split in mV, corner at the supply shown), and the last column is the later of the data and replica wordline falls after SAE.

| Attempt | Change | sf 1.5 V | sf 1.95 V | ff 1.5 V | ff 1.95 V | ss 1.5 V | fs 1.5 V | Wordline after SAE |
|---------|--------|----------|-----------|----------|-----------|----------|----------|--------------------|
| 1 | long access device, control as before | 165 | | | | | | 660 ps |
| 2 | wordline turned off through two NAND gates, lead two inverters longer | 134 | | | | | | 288 ps |
| 3 | RWLEN from DONE through a nor3b | 133 | 233 | 143 | | | 139 | 85 ps to 113 ps |
| 4 | RWLEN from a nand2 and a nor2 | no wordline | | | | | | |
| 5 | lead back to two inverters | 132 | 255 | 160 | 208 | | | 48 ps to 63 ps |
| 6 | wordline off from DONE through an inverter, four-inverter lead | 172 | 222 | 129 | 172 | 160 | 124 | 159 ps to 339 ps |
| 7 | wordline off from DONEB through two inverters, inv_4 for DONE | 77 | 147 | 98 | 133 | 97 | 108 | 156 ps to 320 ps |
| 8 | six-inverter lead, wordline off from DONEB | no wordline | 99 | 103 | 134 | no wordline | 116 | |
| 9 | WLEN from one o21ai_4 | no wordline | no wordline | no wordline | | no wordline | 43 | |
| 10 | attempt 7 with inv_2 for DONE and a 2 um WLEN PMOS in the wordline driver | 32 | 152 | 99 | 132 | 106 | 105 | |
| 11 | SAE held back two stages, wordline off from DONE through an inverter, six-inverter lead, nand2_8 for WLEN | 167 | 207 | 123 | 161 | 158 | 119 | 41 ps to 97 ps |
| 12 | attempt 11 with the detector NMOS at 0.50 um length | 157 | 198 | | | | 117 | 41 ps to 97 ps |

Three lessons came out of these runs. The data wordline must end after SAE rather than before it. A split frozen by the wordline pulse (attempts 5 and 10) follows the bitline slope, which is 2.2 times larger at 1.95 V than at 1.5 V at sf_n40C_1v50, while a split read by SAE follows the SAE path as well, whose PMOS-driven edges slow at low supply as the cell current falls. The lead cannot be stretched far with gates, because its rising edges (LDONE, WLEN and the wordline) are PMOS-driven and at sf and ss at 1.5 V it then outlasts the replica path, so the wordline pulse vanishes (attempts 4, 8 and 9). And a wordline turned off from DONEB is too early at sf, while one turned off through four stages after DONE is too late at fs.

Attempt 12 is kept. DONE turns off the replica wordline through a nor2_4 (with RWLX, the nand2_2 of ACT and WENL) and the data wordline through an inv_2, the nand2_4 WLRDB and the nand2_8 WLEN, while SAE waits for two more stages (inv_2 and inv_4) ahead of its nand2_8 and inv_16 drivers, so that both wordlines fall 40 ps to 100 ps after SAE. The lead holds six inverters after the detector copy. On the redrawn, extracted column, `signoff sim signoff/kresram.toml read` gave the split at TRIM = 15 between 116.0 mV (fs_105C_1v95 at 1.5 V) and 197.4 mV (sf_n40C_1v50 at 1.95 V), clock to Q of at most 3.81 ns (ss_n40C_1v50), the wordlines at most 99.7 ps after SAE and the bitline slope at most 0.556 mV/ps at 1.5 V.

# Sense timing on the drawn replica column and row decoder

Drawing the replica column and the row decoder moved the split down at every point. The drawn segments carry a data wordline's charge (the schematic segments carried 1.17 to 1.42 times it, design note on the drawn replica column), so the replica wordline now rises earlier against the data wordline, and the drawn WLEN carries 22.5 fF of wire against the 13.6 fF estimate, so the data wordline rises about 20 ps later (design note on the drawn row decoder). With both blocks extracted, the low end fell under the 105 mV budget. The lead copy was then shortened, since a timing offset between the two wordlines is what changed, and its PMOS was narrowed to take back part of the cut, because the PMOS-driven rise of the copy's first stage slows most where the split is highest (sf and ss at 1.95 V).

Each attempt below is the read testbench at TRIM = 15 on the extracted column, replica column and, from attempt 3, row decoder (`signoff sim signoff/crossings.toml read --corner ff_105C_1v50_high_rc,sf_n40C_1v95_high_rc` and `signoff sim signoff/kresram.toml read --corner ss_n40C_1v50 --at vdd=1.95`), on working copies of the project with the change in `xschem/replica_timing.sch` alone. Each figure is the range over the three reads.

| Attempt | Change | ff, 105 C, 1.5 V, high RC | sf, -40 C, 1.95 V, high RC | ss_n40C_1v50, 1.95 V |
|---------|--------|---------------------------|----------------------------|----------------------|
| 0 | drawn replica column, decoder schematic | 106.4 mV to 106.7 mV | 163.3 mV to 164.0 mV | 164.1 mV to 164.8 mV |
| 1 | detector NMOS 0.84/0.50 (was 0.42/0.50), decoder schematic | 112.5 mV to 112.8 mV | | 171.9 mV to 172.4 mV |
| 2 | lead of four inverters, decoder schematic | 128.8 mV to 129.2 mV | | 206.1 mV to 207.0 mV |
| 3 | lead of four inverters, drawn decoder | 124.4 mV to 124.9 mV | 206.1 mV to 207.3 mV | 200.7 mV to 201.7 mV |
| 4 | attempt 3, lead PMOS 0.84/0.15 (was 1.26/0.15) | 122.6 mV to 123.1 mV | 199.5 mV to 200.8 mV | 194.6 mV to 195.6 mV |
| 5 | attempt 3, lead PMOS 0.42/0.15 | 114.4 mV to 114.9 mV | 166.0 mV to 167.0 mV | 169.8 mV to 170.7 mV |
| 6 | attempt 3, lead PMOS 0.70/0.15 | 121.4 mV to 121.9 mV | 194.3 mV to 195.6 mV | 189.5 mV to 190.5 mV |
| 7 | attempt 3, lead PMOS 0.60/0.15 | 119.9 mV to 120.4 mV | 187.8 mV to 188.9 mV | 183.2 mV to 184.5 mV |

Attempt 7 is kept: the lead holds the input inverter, the copy stage with a 0.60/0.15 PMOS and four inverters, and the split lies 15 mV inside each end of the 105 mV to 205 mV budget at these points. The detector NMOS (attempt 1) moves both ends by about 5 %, far less than the offset of the wordlines. The lead PMOS acts strongly below 0.84 um, because the copy stage's output then rises slowly through it where the PMOS is slow and cold, and 0.42 um (attempt 5) overshoots. The figures at every locked point and crossing are in the README.

# Sense timing with the kit cells extracted

With the kit cells of control and replica timing simulated from the kit's layouts of those cells, extracted, and with the control changes of the design note on the supply current, the split at TRIM = 15 lies between 108.8 mV (sf_n40C_1v50, 1.5 V) and 172.4 mV (sf, -40 C, 1.95 V, high RC) over the locked points and the crossings (clean-clone run of `.ci/run` on commit 3b31ff7). It moved down by 3 % to 23 % against the run on commit 97d05d3, most at sf_n40C_1v50 and 1.5 V, which is 3.8 mV above the 105 mV budget. The lead was not retuned: every row holds, and the model keeps FLOOR_CODE = 15 with 114.7 mV at that point.

# Sense timing under mismatch

The data wordline and SAE are started by two separately built delays after RWLEN: the lead copy (its input inverter, the copy of the detector and the lead inverters) with the WLRDB NAND, WLEN and the row decoder, and the replica wordline, the RBL discharge and the detector chain up to the three inv_16. The bitlines develop only in the window between them, about 320 ps at sf_n40C_1v50, 1.5 V, out of about 1.6 ns. The read and macro testbenches and the model run without mismatch, so the spread of that window was not seen. The whole read testbench with the kit's mismatch on every device (the first form of `signoff/sense_mismatch.toml`, 20 samples, the same dies at -40 C and at 27 C, where the BIST chooses the code; its present form is in the section after this one) gave the figures below on the design of the previous section.

| Corner | Least split | Largest split | Dies under 90 mV | Words read wrong | Die's mean split, sigma |
|--------|-------------|---------------|------------------|------------------|-------------------------|
| sf_n40C_1v50 | 66.27 mV | 158.71 mV | 7 of 20 | 0 | 21.4 mV |
| sf, 27 C, 1.5 V | 107.07 mV | 165.40 mV | 0 of 20 | 0 | 10.1 mV |

Every die read every word right at 27 C, so the BIST keeps TRIM = 15 for each of them, and at -40 C seven of them split less than 90 mV, down to 66.27 mV (`signoff run signoff/sense_mismatch.toml` on a working copy of that design). These 20 samples read no word wrong, so with this set of seeds the fault showed in the split floor and not in the count of wrong words. A die's mean split varied twice as much at -40 C as at 27 C, so a die that the BIST passes with room at 27 C can still lose the floor when cold.

A first-read copy of the read testbench with every stage's crossing saved (hand runs of `signoff sim` at sf_n40C_1v50, 1.5 V, 13 mismatch samples) put the spread in no single stage. The window varied by 34.3 ps (sigma), and the largest parts were the lead's input inv_1 on the slow RWLEN edge (14.3 ps), the lead's last inv_1 into the WLRDB NAND (9.5 ps), the RBL discharge behind the replica wordline segments (8.7 ps) and the inv_2 stages of the DONE chain (6.8 ps and 8.6 ps). Each is a minimum kit cell or a single small transistor, whose mismatch is not shared by the other path. The die's mean split followed the window at about 0.6 mV/ps, and varied by 22.4 mV, while the columns of one die varied by only 3 mV to 6 mV.

The attempts below enlarged those devices, each tuned to about the same nominal split. Each figure is from that first-read copy at sf_n40C_1v50, 1.5 V, and the supply current from `signoff sim signoff/kresram.toml macro --corner tt_27C_1v80` on the same working copy.

| Attempt | Change | Nominal split | Window sigma | Die split sigma | Least split, 13 samples | Supply current |
|---------|--------|---------------|--------------|-----------------|-------------------------|----------------|
| 0 | design of the previous section | 109.4 mV | 34.3 ps | 22.4 mV | 66.1 mV | 295.08 uA |
| 1 | every stage of both chains four times as wide (inv_4 for inv_1, inv_8 for inv_2, inv_16 for inv_4, nand2_8 for WLRDB), four-finger detector and copy, copy PMOS 4 x 0.42/0.15 | 126 mV | 17.6 ps (copy PMOS 4 x 0.60/0.15, 13 samples) | | | 305.27 uA |
| 2 | two-finger detector and copy, lead input and last lead stage inv_4, other lead stages inv_2, detector inverter inv_2, DONE's driver and the next stage inv_4, copy PMOS 2 x 0.42/0.20 | 127.5 mV | 20.4 ps | 15.6 mV | 100.2 mV (12) | 297.46 uA |
| 3 | attempt 2 with a copy PMOS of 2 x 0.60/0.15, the last lead stage an inv_2 and two more lead inverters (inv_2, inv_4) | 136.3 mV | 16.2 ps | 9.7 mV | 113.3 mV | 298.45 uA |

Attempt 1 halved the window's spread but drew 305.27 uA, over the 300 uA limit, because the lead and the DONE chain switch in every read. Attempt 2 stretched the lead with a longer copy PMOS, and that slow stage spread by 8.0 ps on its own. Attempt 3 takes the lead's delay from two more inverters instead and keeps the copy PMOS short.

Attempt 3 is kept. No stage of either chain is an inv_1, the detector and its copy have two fingers (MDETP 2 x 1.26/0.15, MDETN and MLEADN 2 x 0.42/0.50, MLEADP 2 x 0.60/0.15), and the lead holds its input inv_4, the copy stage, five inv_2 and an inv_4 into the WLRDB NAND. On the whole read testbench with mismatch (`signoff run` of the first form of `signoff/sense_mismatch.toml` on a working copy of this design, the same 20 samples) every word of every die was read right at both temperatures, so the BIST keeps TRIM = 15 for each of them. The least split was 103.69 mV at sf_n40C_1v50 and 115.61 mV at sf, 27 C, against 90 mV, and the largest 160.97 mV. The die's mean split varied by 7.8 mV (6.1 %) at -40 C and by 4.4 mV at 27 C. The first-read copy with 6 samples at each of the other corners at 1.5 V (ss_n40C_1v50, ff and fs at 105 C, tt at 27 C; their dies' own 27 C runs were not made) read every word right with least splits of 116.5 mV, 101.3 mV, 99.3 mV and 116.1 mV, and a die's mean split varied by 5.9 mV, 2.3 mV, 2.4 mV and 3.4 mV. The previous design was not run at those corners. Without mismatch the read testbench's split at sf_n40C_1v50, 1.5 V rose from 108.8 mV to 128.5 mV, and the split now lies between 108.2 mV (fs_105C_1v95 at 1.5 V) and 172.4 mV (sf_n40C_1v50 at 1.95 V) at the locked points (clean-clone run on commit d6e7dc0, README, section 3). The first-read copy had put the kept design's first read at 136.3 mV at sf_n40C_1v50, 1.5 V, against 128.5 mV in the read testbench, while on the previous design the two agreed within 0.6 mV. The cause was not found, so the attempts above compare with each other, not with the read testbench. The supply current rose by 3.37 uA to 298.45 uA, because the lead and DONE stages now switch larger gates.

# The mismatch run's length

The first form of `signoff/sense_mismatch.toml` ran the whole read testbench (three reads and two writes, 64.5 ns) on 20 dies at -40 C and again at 27 C: 40 runs of the whole macro, 282.2 CPU-minutes at 7.1 minutes each. They could only start once the other whole-macro configurations had freed their memory, so `.ci/run` on a clean clone took 128 min 40 s on commit d6e7dc0, against 69 min 6 s before, and CI, which stops at two hours, did not finish.

The run now keeps what bears on the sense window and drops the rest:

- The writes are gone. `benches/read_mismatch.sp` reads the near row (0x5555 against a background of 0xAAAA) and then the far row (0xAAAA), whose wordline comes last, from the read testbench's contents (`mismatch_cycles` in `python/kresram/pattern.py`, 32.4 ns). Each sense amplifier still resolves both ways. The writes set up the precharge after a write, which the read testbench holds at every locked corner.
- The 27 C corner is gone. A die that failed the BIST at TRIM = 15 would be kept at a slower code, whose split is larger, so the run at TRIM = 15 and -40 C bounds every die that keeps that code.

On the kept design the first read of each of the 20 dies agrees with the same die's first read in the whole testbench within 0.6 mV (the clean-clone run on d6e7dc0). The least split of the short run, 105.43 mV, is in the far row's read of 0xAAAA, a read that the whole testbench does not make; that die's least there was 109.1 mV. A run now takes 2.6 CPU-minutes at 2.9 GB. The same 20 dies at sf_n40C_1v50, 1.5 V (`signoff sim signoff/sense_mismatch.toml read_mismatch --samples 20 -j 7` on working copies) gave:

| Design | Least split | Dies under 90 mV | Words read wrong | Die's mean split, sigma | CPU time, 20 runs |
|--------|-------------|------------------|------------------|-------------------------|-------------------|
| design before the mend (previous section) | 66.44 mV (sample 12) | 6 of 20 | 0 | 21.2 mV (18.7 %) | 49.0 min |
| kept design | 105.43 mV (sample 18) | 0 of 20 | 0 | 7.4 mV (5.8 %) | 52.5 min |

The short run still fails mismatch_split on the design before the mend, and passes on the kept design. The clean-clone run of `.ci/run` on commit be5c09c gave the kept design's figures again, sample for sample, in 11.5 minutes on 7 cores after the other configurations, and `.ci/run` took 91 min 10 s (README, section 7). The 27 C figures of the kept design (115.61 mV least, every word right) are from the first form, in the clean-clone run on d6e7dc0.

