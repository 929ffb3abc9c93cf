# Time step of the transient testbenches

Every transient that judges a row must give the same figures when its step is halved, within 2 mV of split, margin or offset, 10 ps of time, 1 % of current or charge, and every bit. ngspice caps its internal step at the step of `.tran`, so the step sets how finely the edges of the kit's standard cells are followed. Each testbench below was run at its step and at half of it under signoff's own start-up file (`ngbehavior=hsa`, one thread), at the corner where it moves most.

## 1. Read testbench before the second pass

The read deck that signoff wrote for sf_n40C_1v50 at 1.5 V on commit 4ad84dc (TRIM = 15, extracted column) was rerun by hand with only its `.tran` step changed. Table 1 gives the figures.

| Step | Start-up file | Split (mV) | Clock to Q (ns) | CPU time |
|------|---------------|------------|-----------------|----------|
| 0.1 ns | signoff's | 101.8 to 134.3 | 2.86 to 2.87 | 104 s |
| 0.1 ns, `chgtol=1e-16` | signoff's | 135.2 to 138.2 | 2.88 to 2.91 | 292 s |
| 0.1 ns, `method=gear` | signoff's | 131.5 to 133.6 | 2.87 to 2.89 | 142 s |
| 0.02 ns | signoff's | 132.6 to 138.5 | 2.88 to 2.91 | 194 s |
| 0.01 ns | signoff's | 135.2 to 138.6 | 2.88 to 2.91 | 348 s |
| 0.02 ns | none | 159.9 to 165.6 | 3.29 to 3.31 | 428 s |

Only the read of row 15 that follows a read (101.8 mV) moved with the step under signoff's start-up file. The figures of 159.9 mV to 165.6 mV and 3.29 ns to 3.31 ns that the review of the built macro took as the converged ones come from a run without that file, where ngspice drops HSPICE compatibility and warns that the kit's BSIM parameters Eta0 and A2 are out of range. Every signoff run, the model's block runs included, loads the start-up file, so those figures do not describe what signoff judged. A tighter charge tolerance or Gear integration at 0.1 ns removes the read-after-read error but not the 2.6 mV that remains against 0.01 ns, and the charge tolerance cost more CPU time than a 0.02 ns step. The CPU times of the 0.1 ns runs with changed options include signoff's netlisting, the others are ngspice alone.

## 2. Small testbenches

The sense, write, upset and bitline capacitance testbenches were run with the bitcell of the second pass, at every locked corner, without mismatch. Every figure agreed at the step already in its deck, so those decks are unchanged. Table 2 lists the steps compared.

| Testbench | Deck step | Halved step | Figures |
|-----------|-----------|-------------|---------|
| sense_offset | `tran 5p 5n 0 20p` | `tran 2.5p 5n 0 10p` | offset_mv |
| bitcell_write | `tran 5p 3n` | `tran 2.5p 3n` | write_time_ps |
| bitcell_qcrit | 0.1 of the strike's fall time | 0.05 of the fall time | qcrit_fc |
| bitline_cap | `.tran 2p 2n` | `.tran 1p 2n` | c_bl_ff, c_rbl_ff, ratio |

Table 3 gives the run whose figure moved most for each testbench, with the CPU time of one ngspice run at each step.

| Run | Deck step | Halved step | Change | CPU time |
|-----|-----------|-------------|--------|----------|
| `signoff sim signoff/kresram.toml sense_offset --corner tt_27C_1v80 --samples 0` | 7.080 mV | 7.373 mV | +0.29 mV | 14 s, 21 s |
| `signoff sim signoff/kresram.toml sense_offset --corner ff_105C_1v95 --samples 0` | 7.861 mV | 7.568 mV | -0.29 mV | 12 s, 22 s |
| `signoff sim signoff/column.toml sense_offset --corner tt_27C_1v80 --samples 0` | 7.568 mV | 7.373 mV | -0.20 mV | 13 s, 22 s |
| `signoff sim signoff/kresram.toml bitcell_write --corner fs_105C_1v95 --at vdd=1.5 --samples 0` | 717.24 ps | 717.45 ps | +0.21 ps | 0.5 s, 0.5 s |
| `signoff sim signoff/kresram.toml bitcell_qcrit --corner ss_n40C_1v50 --samples 0` | 22.881 fC | 22.881 fC | 0 | 1.7 s, 3.0 s |
| `signoff sim benches/extra_runs.toml bitline_cap --corner ff_105C_1v95` | 196.91 fF | 196.93 fF | +0.010 % | 2.6 s, 4.9 s |

The offset is bisected to 0.098 mV and moved by up to three of these steps. This is scatter in the latch decision rather than a trend, because both configurations give 7.373 mV at tt_27C_1v80 with a 0.625 ps step. The critical charge is bisected to 1 %, and none of the printed charges moved. The write margin is a DC figure and needs no check.

## 3. Read and macro testbenches on the second-pass circuit

The read decks that `signoff sim signoff/kresram.toml read` wrote on commit 3e6c04a's circuit at sf_n40C_1v50, where the bitlines are fastest, were rerun by hand with their step and relative tolerance changed. Table 4 gives the range of the three reads, with the CPU time of ngspice alone on a loaded machine.

| Supply | Step | reltol | Split (mV) | Clock to Q (ns) | CPU time |
|--------|------|--------|------------|-----------------|----------|
| 1.5 V | 0.02 ns | 1e-3 | 152.3 to 158.2 | 3.391 to 3.416 | not timed alone |
| 1.5 V | 0.01 ns | 1e-3 | 153.8 to 155.4 | 3.389 to 3.414 | 359 s |
| 1.5 V | 0.02 ns | 1e-4 | 154.3 to 155.3 | 3.389 to 3.415 | 274 s |
| 1.5 V | 0.01 ns | 1e-4 | 154.2 to 155.1 | 3.389 to 3.415 | 343 s |
| 1.95 V | 0.02 ns | 1e-3 | 195.2 to 197.4 | 1.666 to 1.679 | not timed alone |
| 1.95 V | 0.01 ns | 1e-3 | 194.3 to 195.5 | 1.667 to 1.679 | 375 s |
| 1.95 V | 0.02 ns | 1e-4 | 196.5 to 197.6 | 1.666 to 1.677 | 298 s |
| 1.95 V | 0.01 ns | 1e-4 | 196.6 to 197.5 | 1.666 to 1.677 | 393 s |

With the default tolerance the read after a write moved 2.8 mV between 0.02 ns and 0.01 ns, over the 2 mV allowed. With `reltol=1e-4` the two steps agree within 0.3 mV, 1 ps of clock to Q, 1 ps of write completion and 0.2 ps of the wordline fall, and every bit was read right, so the read deck runs at 0.02 ns with that tolerance. The model's reference uses the same tolerance. Its wordline runs, at 0.01 ns, keep the default, because with 1e-4 the wordline run at sf_n40C_1v95_high_rc stopped at 0.1 ps on a time step too small in the clean-clone run on commit 3e6c04a, which failed crossings.toml.

The macro deck at tt_27C_1v80, 1.8 V gave 286.77 uA at 0.2 ns (683 s), 286.86 uA at 0.1 ns (about 13 minutes, two runs at once) and 286.66 uA at 0.05 ns (1052 s), with 256 of 256 bits right at each. The deck keeps its 0.1 ns step, which agrees with 0.05 ns within 0.07 %. The 0.2 ns step agreed too under signoff's start-up file, so the review's figures of 287.5 uA against 279.1 uA do not hold for this circuit.

## 3a. Read testbench with the kit cells extracted

With the kit cells of control and replica timing extracted and the input latches on a shared gate, the read decks of the clean-clone run on commit fd9e219 at ss_n40C_1v50 and sf_n40C_1v50, 1.5 V, were run by hand under signoff's start-up file at half their step and maximum step (0.01 ns and 0.05 ns, 5.5 and 5.4 minutes of CPU, 2.95 GB each). The split moved by at most 0.54 mV (sf_n40C_1v50, 108.62 mV to 109.54 mV against 109.16 mV to 109.88 mV), clock to Q, write completion and both precharge completions by at most 2.4 ps, wl_after_sae_ps by at most 0.4 ps, and 48 of 48 bits were right in each. The macro testbench at half its step is in the design note on the supply current. The model_split bench at sf_n40C_1v50 was run in a copy with every step halved as in section 5 (`signoff sim`, 29.3 minutes of CPU, 2.95 GB): over the 16 codes at both supply ends the model's split moved by at most 0.82 mV and its SAE by 1.3 ps, the reference's split by at most 1.15 mV and its SAE by 1.4 ps, and split_error_mv from 12.62 mV to 12.60 mV.

## 4. Longer steps while the macro is idle

ngspice's internal step is capped at the `.tran` step unless a larger maximum step is given. A cycle of the macro testbench is 20 ns, of which the macro switches for a few nanoseconds, so most of its points were spent where nothing moves. The read and macro decks now give a maximum step above their step, and the truncation-error control sets the step while the macro switches. Table 5 gives the read testbench at sf_n40C_1v50 (`signoff sim signoff/kresram.toml read --corner sf_n40C_1v50` with the deck's `.tran` line changed) and the clean-clone run on commit b12c94a, which ran the deck at a fixed 0.02 ns.

| `.tran` | Split at 1.5 V (mV) | Clock to Q at 1.5 V (ns) | Write done at 1.5 V (ns) | Split at 1.95 V (mV) | Points at 1.5 V |
|---------|---------------------|--------------------------|--------------------------|----------------------|-----------------|
| `0.02n t_stop` (clean-clone run on b12c94a) | 154.32 to 155.29 | 3.3894 to 3.4149 | 3.4988 to 3.5286 | 196.55 to 197.56 | 4127 |
| `0.02n t_stop 0 0.1n` | 154.10 to 155.45 | 3.3895 to 3.4145 | 3.4939 to 3.5246 | 196.37 to 197.63 | 2902 |
| `0.01n t_stop 0 0.05n` | 154.20 to 155.41 | 3.3894 to 3.4141 | 3.4976 to 3.5272 | 196.54 to 197.46 | not kept |

The deck runs at `.tran 0.02n t_stop 0 0.1n`, which agrees with its halved step within 0.2 mV and 4 ps and with the fixed step within 0.3 mV and 5 ps, with every bit read right. Table 6 gives the macro testbench at tt_27C_1v80 (`signoff sim signoff/kresram.toml macro --corner tt_27C_1v80`), where the supply current is judged.

| `.tran` | Supply current at 1.8 V (uA) | At 1.35 V (uA) | Points at 1.8 V |
|---------|------------------------------|----------------|-----------------|
| `0.1n t_stop` (clean-clone run on b12c94a) | 286.86 | not run | 11246 |
| `0.1n t_stop 0 0.5n` | 286.91 | 205.97 | 7042 |
| `0.05n t_stop 0 0.25n` | 286.88 | 205.91 | 8055 |
| `0.1n t_stop 0 2n` | 286.83 | 205.96 | 6422 |

Every run read 256 of 256 bits right. The deck runs at `.tran 0.1n t_stop 0 2n`, within 0.02 % of the run at half the step and an eighth of the maximum step.

The model's wordline run keeps its fixed 0.01 ns step: with a 0.05 ns maximum step and the default tolerance, its wordline edges moved by 3.5 ps to 14 ps at ff_105C_1v95, 1.5 V. It now starts its first read after 4 ns of precharge instead of 10 ns, which moved that read's edges by 0.6 ps, and it stops once the second read's wordlines have risen. The reference keeps 10 ns, because 4 ns moved its first read's SAE by 3.3 ps and its split by 3.0 mV at ff_105C_1v95.

## 5. The model's block runs and reference

The model_split bench was run at ff_105C_1v95, where the bitlines and RBL are fastest, once as committed and once with every step halved in a copy (detector, sense and high-line runs 0.005 ns, wordline run 0.005 ns, charge ramps 1 ps, reference 0.01 ns with a 0.05 ns maximum step), before the detector runs' RWLEN change. Over the 16 codes at both supply ends the model's split moved by at most 1.34 mV and its SAE by at most 1.4 ps, and the reference's split by at most 0.14 mV and its SAE by at most 0.2 ps, so every step is kept. The run took 20.9 minutes of wall time as committed and 25.6 minutes halved, each beside five to seven other runs.

The reference's windows were also changed: CLK stays high until 1.2 times the model's SAE plus 0.4 ns at each code, and low for 2.5 ns instead of 4 ns, with TRIM moving 1 ns after the falling edge. Against the clean-clone run on commit b12c94a, which had fixed windows, a fixed 0.02 ns step and 4 ns low phases, the reference's split moved by at most 0.32 mV and its SAE by at most 1.2 ps at codes 1 to 15 at ff_105C_1v95 (code 0 moved with the 4 ns start, which was then put back to 10 ns). The reference at ff_105C_1v95 shortened from 166 ns to 88 ns of simulated time.

The waveforms were compared as well as the printed figures. At sf_n40C_1v50, 1.5 V the read testbench's SAE, WL0, RWL0, bitlines and Q of the clean-clone runs on commits b12c94a (fixed 0.02 ns) and 7ea52b0 (0.1 ns maximum) differ by at most 17 mV, on SAE's edge, and by 0.1 mV on average. The macro testbench's Q outputs at tt_27C_1v80 differ by up to 0.1 V only on their edges (a few picoseconds) and by 0.06 mV on average. In the reference on commit 7ea52b0 at fs_105C_1v95, SAE fires 0.70 ns to 1.26 ns before CLK falls at every code, and RBL is back within 0.5 mV of VDD at each rising edge after the 2.5 ns low phase.

Since the model reads its bitlines off the high-line block run (design note on the split model), that run's 0.01 ns step was halved again on its own, on the block runs of the clean-clone run on commit 7ea52b0: with the 0.005 ns run in place of the committed one, the model's split moved by at most 0.02 mV over the 16 codes at fs_105C_1v95 (1.95 V) and 0.01 mV at sf_n40C_1v50 (1.5 V), and its SAE not at all, since RBL does not use that run. The 0.01 ns step is kept.

The read testbench at CEIL_CODE (`benches/read_ceil.sp`, TRIM = 14) runs the read testbench's own body and step. Its deck from the clean-clone run on commit 012b104 at sf_n40C_1v95 was run again with the step and the maximum step halved (0.01 ns and 0.05 ns): the split moved from 206.11 mV to 207.34 mV to 206.23 mV to 207.23 mV, clock to Q and write completion by at most 0.3 ps, and wl_after_sae_ps not at all, so the step is kept.

The precharge completion that sets the least CLK low time was checked the same way. The read deck that `make signoff` wrote on commit 90581a1 at ss_n40C_1v50, 1.5 V, with the stimulus of the 5.4 ns low phase, was run by hand under signoff's start-up file at its own step (0.02 ns, 0.1 ns maximum) and at half of both. Precharge after a write gave 4.0839 ns and 4.0837 ns, after a read 2.8800 ns and 2.8806 ns, the splits 144.35 mV to 145.62 mV and 144.70 mV to 145.94 mV, and clock to Q 3.7532 ns and 3.7524 ns, with 48 of 48 bits right in both (each run about 4.7 minutes of CPU and 2.95 GB at its peak).

## 6. Read testbench on the mended sense timing, with and without mismatch

`benches/read_mismatch.sp` runs the read testbench's own body and step on two reads with no writes (design note on the sense timing, "The mismatch run's length"), with a source whose breakpoints at 0.1 ps and 0.2 ps hold the first steps short. Without it the trapezoidal rule stopped some mismatch samples at the first step after the uic start (timestep too small at 0.2 ps), which Gear integration also avoided at about a quarter more run time.

The deck of the sample with the least split (sf_n40C_1v50, sample 18) from `signoff sim signoff/sense_mismatch.toml read_mismatch --samples 20` on a working copy of the mended sense timing was run again by hand under signoff's start-up file with the step and the maximum step halved (0.01 ns and 0.05 ns). Every word was still read right. The least split moved from 105.43 mV to 105.97 mV, the other read's least from 111.14 mV to 110.89 mV, and the largest by at most 0.6 mV. Clock to Q moved by at most 0.6 ps (170 s, 2.97 GB).

The read testbench itself, on the sense timing mended against mismatch, was run again the same way from the decks of the clean-clone run on commit 83d990b at the two points that bind it: fs_105C_1v95 at 1.5 V, the least split, and ss_n40C_1v50 at 1.5 V, the slowest clock to Q. Every word was read right. The split moved by at most 0.01 mV and 0.21 mV, clock to Q by at most 0.2 ps, and precharge and write completion by at most 3 ps (347 s and 402 s, 2.97 GB each).

The first form of the deck ran the whole read testbench. Its least-split sample (sample 10) moved from 103.69 mV to 104.02 mV at half step, and its largest split from 126.60 mV to 127.38 mV (5.8 minutes, 2.97 GB).
