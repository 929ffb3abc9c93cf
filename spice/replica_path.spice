* ============================================================================
* replica_path.spice    trim segment drivers and the replica column
* ============================================================================

.include replica_column.spice

.subckt replica_path RWLEN TRIM0 TRIM1 TRIM2 TRIM3 PCB RBL VDD VSS

* Segments of 1, 1, 2, 4 and 8 cells, so n = TRIM + 1
xseg0 VDD   VDD RWLEN RWL0 VDD VSS wl_driver
xseg1 TRIM0 VDD RWLEN RWL1 VDD VSS wl_driver
xseg2 TRIM1 VDD RWLEN RWL2 VDD VSS wl_driver
xseg3 TRIM2 VDD RWLEN RWL3 VDD VSS wl_driver
xseg4 TRIM3 VDD RWLEN RWL4 VDD VSS wl_driver

xcol RWL0 RWL1 RWL2 RWL3 RWL4 PCB RBL VDD VSS replica_column

.ends replica_path
