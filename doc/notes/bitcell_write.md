# Write-margin bench and DC sweeps in HSPICE compatibility mode

The first write-margin deck lowered BL in one DC sweep from a stored 1 and took the bitline level at which Q and QB crossed, then raised BL and lowered BLB in the same sweep for the mirror case. At tt_27C_1v80 (bitcell_write, first deck) the mirror case read 1.8 V, because Q had returned high while BL came back up through 0.67 V. The same deck run without `ngbehavior=hsa` followed both branches correctly.

In HSPICE compatibility mode, which the sign-off start-up file sets for the sky130 models, ngspice solves every DC sweep point with a full operating-point search rather than from the previous point. A latch then lands on either state wherever both exist, so no DC sweep can follow one branch of the cell.

The bench now forces the stored-high node over its upper range at a fixed bitline level, where every point has one solution, and takes the largest current with which the cell pushes that node up. That peak falls through zero at the bitline level where the high state vanishes, and the level is bisected to 0.5 mV. With the first-cut sizing at tt_27C_1v80 this gives 671.9 mV, against 671.3 mV from the continuation sweep run without compatibility mode with a 1 mV step.
