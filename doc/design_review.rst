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
     - Inputs latched by sky130_fd_sc_hd__dlxtn_1 while CLK is low, so the
       predecoder settles before the edge.
     - read testbench, clk_to_q_ns at every corner and both supply ends
   * - 1.4
     - The detector delay term left a 4 mV window for the ratio term of the
       split across corners.
     - serious
     - Bitline load capacitor, data wordline lagging the replica wordline by a
       copy of the detector and SAE buffer, and a detector that trips a fixed
       drop below VDD. The detector is a PMOS on RBL into a node cleared
       while CLK is low and held by a weak keeper, because a static skewed
       inverter tripped further below VDD at 1.95 V.
     - read testbench at every corner and both supply ends
   * - 1.5
     - A single detector delay per corner misses the 15 mV model agreement at
       codes 0 and 15.
     - serious
     - The model takes the detector delay as a table against RBL slope.
     - not built yet: the model (pending item model)
   * - 1.6
     - Rows held on the extracted column pass on the schematic before any
       layout exists.
     - serious
     - clock_to_q, bitline_split, sense_offset and model_split stay under the
       pending item column-layout until the slice is drawn.
     - signoff/pending, item column-layout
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
     - The kept code is the slower of the fastest passing code and
       FLOOR_CODE, and the BIST bench runs dies drawn with large offsets.
     - not built yet: the BIST (pending item bist)
   * - 2.3
     - The flow's printed names did not match the locked rows.
     - moderate
     - The flow script prints route_violations, setup_slack_ns and
       hold_slack_ns.
     - not built yet: the BIST flow (pending item bist-flow)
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
       die whose result is slower than the slowest code that holds 220 mV
       and 5 ns at every corner is flagged.
     - not built yet: the BIST (pending item bist)
   * - R2.3
     - sf is run only cold and fs only hot, so read SNM at sf hot and write
       margin at fs cold are never seen.
     - serious
     - Crossing runs at 1.5 V: read SNM and Qcrit at sf, 105 C, and write
       margin and write time at fs, -40 C.
     - rows read_snm_crossing, qcrit_crossing, write_margin_crossing and
       write_time_crossing. The case held: read SNM at sf, 105 C is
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
