.. ===========================================================================
.. design_review.rst    findings against the plan and where each is covered
.. ===========================================================================

=========================
kresram design review
=========================

1. Findings
===========

The plan was reviewed before circuit work by reading and hand calculation,
and the second set of cases came from a later reading of the plan and the
specification. No finding was simulated by the reviewers. The table below
lists each finding with its failing case, its severity, the fix or the reason
for none, and the test or run that covers it in this project. Measured
figures come from the whole sign-off run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1.1
     - A long, weak access device puts 6 fC to 14 fC of wordline-edge charge on
       a 20 fF bitline, so the split at SAE came out negative and every bit
       read inverted.
     - serious
     - Near-minimum access length. The bitline is slowed by the bitline_load
       capacitor on BL, BLB and RBL.
     - read testbench, signed split_mv at every corner and both supply
       ends, 93 mV to 217 mV. The design note on the bitlines at the
       wordline edge shows a common-mode kick of 5 mV to 20 mV
   * - 1.2
     - With the weak access device a write at the slow-NMOS corner needs 3 ns
       to 10 ns and the cell reverts when the wordline falls.
     - serious
     - Write time budgeted by charge at fs_105C_1v95 run at 1.5 V. The least
       CLK high time is set from measured read and write completion plus
       30 %.
     - read testbench, write_done_ns. At 1.5 V the last written cell
       flipped 1.82 ns after CLK at fs_105C_1v95 and 3.01 ns at
       ss_n40C_1v50, and Q settled 3.21 ns after CLK there, so the read
       testbench runs at a CLK high time of 4.2 ns
   * - 1.3
     - A flop and the decoder after the clock edge put clock to Q at 4.8 ns
       to 7.0 ns at ss_n40C and 1.5 V.
     - serious
     - Inputs latched (in_latch) while CLK is low, so the predecoder
       settles before the edge.
     - read testbench, clk_to_q_ns at every corner and both supply ends
   * - 1.4
     - The detector delay term left a 4 mV window for the ratio term of the
       split across corners.
     - serious
     - Bitline load capacitor, data wordline lagging the replica wordline by a
       copy of the detector and SAE buffer, and a detector that trips a fixed
       drop below VDD. The first cut's detector was a PMOS on RBL into a node
       cleared while CLK is low. With RBL carrying BL's mix of capacitance it
       is now a CMOS inverter that trips near half the supply (finding 4.2).
     - read testbench at every corner and both supply ends
   * - 1.5
     - A single detector delay per corner misses the 15 mV model agreement at
       codes 0 and 15.
     - serious
     - The model takes the detector and SAE buffer delay as a table against
       RBL slope, measured on RBLs discharged by replica cells at eight
       codes at each corner and supply.
     - model_split at every corner, codes 0 to 15. The model now meets
       15 mV at all five corners, at worst 9.44 mV (design note on the
       split model against the extracted column)
   * - 1.6
     - Rows held on the extracted column pass on the schematic before any
       layout exists.
     - serious
     - clock_to_q, bitline_split, sense_offset and model_split stayed under
       a pending item until the slice was drawn. The column now has its
       layout key in kresram.toml and its own configuration of kind analog.
     - signoff/column.toml (DRC, LVS, extraction, sense_offset on the
       extracted column) and the planted layout fault in it
   * - 2.1
     - In this kit sf is fast NMOS with slow PMOS, and fs the reverse. The
       plan had the skews swapped.
     - moderate
     - Read SNM and high-node Qcrit are bounded at sf, write margin and write
       time at fs run at 1.5 V.
     - bitcell_snm, bitcell_write and bitcell_qcrit at every corner
   * - 2.2
     - The BIST search stops at TRIM = 15 on almost every die, so its
       stepping path never runs.
     - moderate
     - The kept code is the fastest passing code less the margin codes
       (15 - FLOOR_CODE), and the BIST bench runs dies drawn with large
       offsets, a weak cell, one that steps past the margin and one on which
       no code passes.
     - bist_bench, whose large-offset, weak-cell and margin dies each step
       the search
   * - 2.3
     - The flow's printed names did not match the locked rows.
     - moderate
     - The flow script prints route_violations, setup_slack_ns and
       hold_slack_ns, each slack the worse of the slow and fast corners with
       the 5 % derate.
     - bist_flow (flow/bist_flow.sh), rows bist_route, bist_setup_slack and
       bist_hold_slack
   * - 2.4
     - Long access devices put the supply current near 200 uA against a
       150 uA target.
     - moderate
     - Near-minimum access, no replica wordline on writes, C_BL of 100 fF
       or less.
     - macro testbench, idd_ua at the typical corner (235.3 uA, within the
       300 uA limit but over the 150 uA target, because the read current
       of the cell is about twice the plan's)
   * - 2.5
     - About 600 ngspice runs and unmeasured whole-macro runs put CI near
       30 minutes on 8 cores.
     - moderate
     - CPU time of each testbench measured and kept in the README, the VDD
       ramp in its own run, the read testbench kept short.
     - README, section on run times
   * - R2.1
     - Input latches reopen at the falling edge while a write's wordline can
       still be on. A new address reaches the decoder and a second row is
       written with the old data.
     - serious
     - The address, data and WEN latches open on PCB, which falls only after
       a dummy wordline driven by WLEN is low. The testbenches change A, D
       and WEN just after the hold time while CLK is high.
     - macro and read testbenches, which change A, D and WEN 1 ns after
       the rising edge
   * - R2.2
     - The trim search keeps the fastest passing code without margin codes,
       or a code too slow for clock to Q and the split ceiling.
     - serious
     - The kept code adds the margin codes to the fastest passing code, and a
       die whose result is slower than CEIL_CODE, the slowest code whose
       model split holds 205 mV and whose SAE stays within 5 ns at every
       corner, is flagged. Both codes come from the model's splits by
       python/kresram/kept_code.py.
     - bist_bench against rtl/kept_code.svh (FLOOR_CODE 15, CEIL_CODE 13).
       The nominal die keeps FLOOR_CODE, TRIM = 15 of the timing
       testbenches; the read testbench at CEIL_CODE holds the split at
       sf_n40C_1v95 (crossings.toml bitline_split_ceil)
   * - R2.3
     - sf is run only cold and fs only hot, so read SNM at sf hot and write
       margin at fs cold are never seen.
     - serious
     - Crossing runs at 1.5 V: read SNM and Qcrit at sf, 105 C, and write
       margin and write time at fs, -40 C.
     - rows read_snm, qcrit, write_margin and write_time of
       signoff/crossings.toml. The case held: read SNM at sf, 105 C is
       154 mV against 183 mV at sf_n40C_1v50, and write margin at fs,
       -40 C is 318 mV against 332 mV at fs_105C_1v95, both still within
       their limits
   * - R2.4
     - A pattern that reads back the word just written passes with a dead
       row decoder.
     - serious
     - Eight words in rows that toggle every address bit, each read three
       writes after its own write and against data opposite in at least 9
       columns.
     - macro testbench and tests/test_pattern.py
   * - 4.1
     - With the MIM corner crossed against the MOS corner the split left its
       window (81.1 mV at fs, 105 C, 1.5 V, low capacitance, 245.8 mV at sf,
       -40 C, 1.95 V, high capacitance), because RBL carried twice BL's MIM
       against a similar junction and wire part.
     - serious
     - RBL carries twice each part of BL's load, its wire taken from the
       extracted BL, and the replica wordlines carry gates and extracted
       wire. C_RBL / C_BL is 1.91 by a charge run.
     - row bitline_split of signoff/crossings.toml at four corners that
       cross capacitors and resistors against transistors, and
       benches/bitline_cap.sp
   * - 4.2
     - The split window was used up: 93.2 mV to 217.3 mV at TRIM = 11, a
       spread of 2.33 against the window's 2.44.
     - serious
     - Inverter detector, SAE driven by a nand2_8 into three inv_16,
       TRIM = 15. In the second pass the slower cell, the wordlines ended
       just after SAE and a detector NMOS of 0.50 um length bring the
       spread to 1.72 on the extracted column, inside 105 mV to 205 mV.
     - read testbench at every corner and both supply ends, crossings.toml,
       design notes on the bitline split over corners and on sense timing
       with the long access device
   * - 4.3
     - make test stopped with "No module named pytest" in a clean clone,
       because only .ci/run made the Python environment.
     - serious
     - The Makefile makes build/venv from requirements.txt, and every Python
       step, the sign-off post scripts included, runs in it.
     - make test and make run in a clean clone
   * - 4.4
     - bitcell_qcrit printed its upper search bound as Qcrit when its ends
       did not bracket the flip.
     - moderate
     - bitcell_qcrit and bitcell_write run both ends first and print no
       figure unless they bracket. sense_offset already did.
     - bitcell_qcrit and bitcell_write at every corner
   * - 4.5
     - The data wordline stays on about 0.5 ns past SAE at ss_n40C_1v50, so
       the low bitline falls to about 0.9 V and the precharge restores more
       charge than the sense needs.
     - moderate
     - Closed in the second pass. DONE turns off both wordlines, and SAE
       waits two stages for them, so they fall 40 ps to 100 ps after SAE.
     - read testbench, wl_after_sae_ps and bl_low_v at every corner and
       both supply ends (row wordline_at_sae of kresram.toml); macro
       testbench, idd_ua
   * - 4.6
     - Every schematic joined its devices by labels alone.
     - moderate, style
     - The eleven leaf schematics are redrawn with wires, their netlists
       unchanged line for line.
     - make netlists and LVS of the column slice (signoff/column.toml)
   * - 5.1
     - Probes into the flat extracted column lost their nodes, and an .ic
       that ngspice skipped would leave the cells at 0 V.
     - serious
     - pattern.cell_node names the extracted nodes (xdut.xcolC.xcellR_q) for
       every .ic, .save and waveform probe.
     - tests/test_column_probes.py against build/extracted/column.spice
   * - 5.2
     - The slice's total wiring is not BL's, and the drawn cells' junctions
       differ from the schematic replica's.
     - serious
     - The replica column is drawn as two slices of the data slice's
       blocks, so RBL carries twice BL's drawn junctions and wire. Its
       charge over the same swing is 2.004 to 2.006 times BL's.
     - replica_column.toml rbl_charge (benches/bitline_cap.sp)
   * - 5.3
     - The kept code was not the code at which the margins were closed.
     - serious
     - benches/kept_trim.inc holds TRIM = 15, the fastest code whose split
       is at least 105 mV at every point of the first read. The read of
       row 15 after a read reaches 101.9 mV at sf_n40C_1v50, 1.5 V.
     - read testbench and crossings.toml at TRIM = 15. bist_bench fails
       when the BIST's result on the nominal die differs from
       benches/kept_trim.inc, or when benches/ceil_trim.inc differs from
       CEIL_CODE; with FLOOR_CODE 15 and CEIL_CODE 13 it does not
   * - 5.4
     - Capacitances summed from a netlist leave out the devices, about 9 %
       of C_BL.
     - serious
     - The model takes each line's charge curve from a simulation that
       pulls BL and RBL down through every device on them, at a read's
       slope. The reference lets SAE fire at code 0.
     - model_split at every corner (blocks_*/charge.sp in each run folder)
   * - 5.5
     - A fault in a characterised block cannot fail model_split, and CI was
       estimated past 30 minutes.
     - serious
     - The circuit fault exchanges the bitcell's pull-down and access
       lengths and fails spec:read_snm (it first exchanged their widths,
       which no longer breaks the cell once the access device is long). The model-moving fault enters the bitcell
       MIM a decade small, which takes Qcrit to 6.9 fC at tt_27C_1v80 and
       raises the cross section at 1.83 MeV.cm2/mg from 0.031 um2 to
       0.57 um2, and fails spec:qcrit. The upset model is the post script
       of bitcell_qcrit. The configurations run side by side.
     - [[fault]] entries of kresram.toml and column.toml, README run times
   * - 6.1
     - A bitline slowed by load alone needs about 260 fF, and the extra
       write swing puts the supply current near 390 uA.
     - serious
     - The read current is cut instead: access device 0.42/0.60 um (was
       0.50/0.15), pull-up 0.42/0.45 um (was 0.42/0.30) for the write
       margin. The bitline slope at 1.5 V is at most 0.564 mV/ps.
     - read testbench, slew_mv_per_ps (row bitline_slew of kresram.toml);
       bitcell_write and bitcell_snm at every corner; macro testbench,
       idd_ua
   * - 6.2
     - The replica segments' dummy gates and the dummy wordline did not
       follow a longer access gate, so RWL would lead WL and WLDUM would
       fall before the selected wordline.
     - serious
     - The segment dummies are NMOS gates of 0.60 um length, one for the
       access gates each segment lacks, and WLDUM carries one gate of the
       32 access gates' width and a MIM for the wordline wire. The model's
       reference and detector runs were lengthened for code 0.
     - read testbench (WLDUM and RWL edges in the design note on sense
       timing); model_split windows
   * - 6.3
     - With n = TRIM + 1 and a transistor spread of 1.6, no two codes fit
       between FLOOR_CODE and CEIL_CODE.
     - serious
     - The split was centred at TRIM = 15 instead: 116.0 mV to 197.4 mV at
       the locked points and 115.0 mV to 197.4 mV at the crossings, and the
       trim law is kept. The model of the second pass gives FLOOR_CODE = 15
       and CEIL_CODE = 14, and code 14 holds 206.1 mV to 207.3 mV on the
       extracted column where the model puts it highest.
     - read testbench in kresram.toml and crossings.toml; read_ceil in
       crossings.toml
   * - 6.4
     - The model is compared with the column only at each corner's own
       supply, while the kept-code rule uses both supply ends and the
       crossings.
     - serious
     - crossings.toml holds the model against the extracted column at
       sf_n40C_1v95, where the model's split at CEIL_CODE is largest and
       CEIL_CODE is set (row model_bound, block runs at that supply).
       FLOOR_CODE is the fastest code and rests on no point.
     - crossings.toml model_bound
   * - 6.5
     - A drawn replica column cannot simply replace its schematic and its
       wire include.
     - serious
     - The segment dummies and wire are drawn in a strip beside the two
       replica slices, and each segment carries 1.00 to 1.02 times a data
       wordline's charge on the extracted views. The replica column's row
       holds RBL against twice an extracted BL over one swing, both
       extracted, since the schematic and extracted views cannot meet in
       one configuration (8.5).
     - replica_column.toml rbl_charge and its fault; design note on the
       drawn replica column
   * - 7.1
     - The read figures moved by up to 0.4 ns and 30 mV between a 0.1 ns
       and a 0.02 ns step.
     - serious
     - Under signoff's start-up file only the read after a read moved
       (101.8 mV to 135 mV); the larger shift came from a run without that
       file. The read testbench now runs at 0.02 ns and the macro
       testbench at 0.1 ns, with longer steps while the macro is idle, and
       the model's block runs and reference at their own steps, each
       checked against half its step.
     - design note on the time step
   * - 7.2
     - The least CLK high time rested on unconverged figures.
     - moderate
     - 1.3 times the converged write completion at ss_n40C_1v50 (4.08 ns)
       gives 5.3 ns, at which the read testbench now runs.
     - read testbench, write_done_ns
   * - 7.3
     - The model is 20 mV low where CEIL_CODE is set.
     - serious
     - The model now counts the gate charge that PCB, the replica
       wordlines and WL0 push onto their lines, RBL's precharge current
       while PCB is still rising, and RBL's charge on a ramp as slow as
       code 0's fall. The detector runs drive RWLEN from the control's NOR
       gate, which removed 8 ps of DONEB to SAE that the macro does not
       have. Code 0 at fs_105C_1v95 stayed 15.9 mV over: the DC current
       table on the ramp's charge curve left BL up to 66 mV low between
       1 V and 0.6 V. The split is now read off the block run of the read
       bitlines (cell 0 on free bitlines under the read's own wordline),
       which brought every corner and the bound point within 9.5 mV.
     - model_split in kresram.toml; crossings.toml model_bound; design
       note on the split model
   * - 7.4
     - The data wordline outlasts SAE by about 0.6 ns.
     - moderate
     - As 4.5.
     - read testbench, wl_after_sae_ps
   * - 8.1
     - Abutted as the replica column, the data slice's wordline, WDE and
       SAE straps would join column 15 and the other replica slice.
     - serious
     - Replica variants of the bitcell, write driver and sense amplifier
       whose straps stop 0.07 um inside each edge, with WDE, D and SAE tied
       to VSS inside them and the second slice's straps tied to its VSS
       rails. The core's LVS over every abutment found no strap joined
       across an edge, and a planted fault that draws the replica segment
       bridges onto column 15's wordlines fails it.
     - LVS in replica_column.toml and core.toml
   * - 8.2
     - Tying Q to VSS makes the replica cell 13 % to 17 % stronger than the
       data cell.
     - serious
     - The drawn replica cell ties QB to VDD and reads Q through MPD1, as
       the schematic replica cell.
     - LVS in replica_column.toml
   * - 8.3
     - The systematic sense offset with mismatch off is 7.1 mV to 7.9 mV on
       the extracted column, from the sense amplifier's layout: D couples
       0.387 fF to one latch node and 0.104 fF to the other, and the VSS
       metal beside the two nodes differs.
     - serious
     - D crosses the sense amplifier on the column's axis, the straps from
       the output stages to the opposite latch node cross in the middle,
       and the substrate tap and source strips are matched. The bitcell is
       unchanged. The offset with mismatch off is 0.20 mV to 0.54 mV at
       the five locked corners.
     - sense_offset with --samples 0 at the five corners; design note on
       the sense offset
   * - 8.4
     - Array-sized runs added as configurations of their own would start
       beside the seven macro runs that already fill the machine.
     - moderate
     - The drawn blocks' configurations (column, replica column, row
       decoder), whose runs hold about 0.4 GB, run one after another on
       the core that the column had, so no configuration starts a further
       large run. The array core's runs hold 2.3 GB, so the core's
       configuration follows the crossings in their two jobs. Every ngspice
       run prints its peak memory, and the README gives it beside the CPU
       time.
     - make signoff; tools/run_times.py
   * - 8.5
     - A row on C_RBL / C_BL between schematic and extracted views fails by
       construction or tests nothing.
     - moderate
     - The replica column's row is RBL's charge against twice an extracted
       BL's over the same swing, both extracted, and fails at 1.01 when the
       second slice's join to RBL is left out.
       The standby current comes from the macro testbench with CEN high,
       run with gmin 1e-15 at every corner. In the whole macro gmin was
       5 % of the figure at tt_27C_1v80, because the periphery's leakage
       dominates.
     - replica_column.toml rbl_charge and its fault; macro testbench,
       idd_standby_na
   * - 8.6
     - The datasheet gives no least CLK low time, and the read testbench's
       low phase of 4.7 ns was close to the 4.04 ns that precharge needs
       after a write at ss_n40C_1v50, 1.5 V.
     - moderate
     - The read testbench prints the precharge completion after every
       cycle (every bitline, RBL and sense output within 10 mV of VDD).
       The least CLK low time is 1.3 times the slowest, 4.08 ns after a
       write at ss_n40C_1v50, 1.5 V, so 5.4 ns, and the read testbench
       runs at 5.3 ns high and 5.4 ns low. Two rows of the design hold the
       completion at most 4.15 ns.
     - read testbench, precharge_write_ns and precharge_read_ns, rows
       precharge_after_write and precharge_after_read
   * - 8.7
     - The supply current has 4 % of margin, and about 130 uA of it is not
       accounted for by a hand count of the charge a cycle must move.
     - moderate
     - The macro testbench gives each block's charge in one read and one
       write. The count of 160 uA left out most of the periphery (PCB,
       WLEN and WDE, the sense amplifiers' latch nodes, SAE and the DONE
       chain, the input latches, the replica segments), and the node
       count now matches the measured charge within 1 % for a write and
       10 % for a read, the rest being crossing current. No static
       current and no fight between precharge and a write driver was
       found. The 250 uA target is not reached: the cuts that would reach
       it move the read timing or need the column redrawn (design note on
       the supply current).
     - macro testbench, q_read_*_fc and q_write_*_fc, idd_ua
   * - 8.8
     - The converged figures of 7.1 came from a hand rerun without
       signoff's start-up file.
     - moderate
     - Every hand rerun loads the start-up file, and the halved-step
       checks of the design note on the time step were made that way.
     - design note on the time step
   * - 8.9
     - bl_low_v was the read bitline's lowest level over the whole cycle,
       which is the sense amplifier's reset after SAE falls, not the read
       swing.
     - moderate
     - bl_low_v is now the lowest level while the selected wordline is
       above half the supply, and bl_reset_v the lowest level from the
       wordline's fall to the next rising edge. The precharge completion
       after a read includes the recovery from that dip.
     - read testbench, bl_low_v and bl_reset_v; tests/test_readback.py
   * - 8.10
     - Kit cells simulated without junctions or wiring hid 20 uA. Extracted,
       the macro drew 309.7 uA.
     - moderate
     - Kit cells extracted. Own input latches on a shared gate, shorter PCB
       and WDE paths.
     - macro testbench, idd_ua; tests/test_kit_views.py
   * - 8.11
     - The top level fed each block through an ideal 1 mohm supply meter.
     - low
     - Meters only in the macro testbench's generated copy of the top level.
     - tests/test_product_netlist.py; tests/test_metered_top.py
   * - 8.12
     - Mismatch in minimum cells of both timing chains moved the sense
       window. A die passing the BIST at 27 C misread at sf, -40 C.
     - high
     - No inv_1 in either chain, two-finger detector and copy.
     - signoff/sense_mismatch.toml
