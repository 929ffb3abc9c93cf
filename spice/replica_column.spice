* ============================================================================
* replica_column.spice    replica bitline, trim segments and detector load
* ============================================================================

.subckt replica_column RWLEN TRIM0 TRIM1 TRIM2 TRIM3 PCB RBL VDD VSS

* Trim segments of 1, 1, 2, 4 and 8 cells, so n = TRIM + 1
xseg0 VDD VDD RWLEN RWL0 VDD VSS wl_driver
xseg1 TRIM0 VDD RWLEN RWL1 VDD VSS wl_driver
xseg2 TRIM1 VDD RWLEN RWL2 VDD VSS wl_driver
xseg3 TRIM2 VDD RWLEN RWL3 VDD VSS wl_driver
xseg4 TRIM3 VDD RWLEN RWL4 VDD VSS wl_driver

* Replica cells
xrc0 RBL RWL0 VDD VSS replica_cell
xrc1 RBL RWL1 VDD VSS replica_cell
xrc2 RBL RWL2 VDD VSS replica_cell
xrc3 RBL RWL2 VDD VSS replica_cell
xrc4 RBL RWL3 VDD VSS replica_cell
xrc5 RBL RWL3 VDD VSS replica_cell
xrc6 RBL RWL3 VDD VSS replica_cell
xrc7 RBL RWL3 VDD VSS replica_cell
xrc8 RBL RWL4 VDD VSS replica_cell
xrc9 RBL RWL4 VDD VSS replica_cell
xrc10 RBL RWL4 VDD VSS replica_cell
xrc11 RBL RWL4 VDD VSS replica_cell
xrc12 RBL RWL4 VDD VSS replica_cell
xrc13 RBL RWL4 VDD VSS replica_cell
xrc14 RBL RWL4 VDD VSS replica_cell
xrc15 RBL RWL4 VDD VSS replica_cell

* Dummy wordline loads
* Each segment drives the rest of a data wordline's 16 cells (about 1.5 fF of
* access gates each) and 13 fF of wire as a kit capacitor, so its edge
* matches the data wordline's.
xcdum0 RWL0 VSS sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcdum1 RWL1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcdum2 RWL2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12
xcdum3 RWL3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.94 l=3.94
xcdum4 RWL4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54

* RBL precharge and load
* One bitline_load with both capacitors on RBL sets the split at TRIM = 11.
xpre RBL RBL PCB VDD precharge
xload0 RBL RBL VSS bitline_load

* Estimated wire load, removed once drawn
cwire_rbl RBL VSS 12f

.ends replica_column
