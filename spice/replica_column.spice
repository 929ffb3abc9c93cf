* ============================================================================
* replica_column.spice    two replica slices joined on RBL
* ============================================================================

.subckt replica_column RWL0 RWL1 RWL2 RWL3 RWL4 PCB RBL VDD VSS

* ----------------------------------------------------------------------------
* First slice: replica cells on the trim segments
* ----------------------------------------------------------------------------

* Segments of 1, 1, 2, 4 and 8 rows, so n = TRIM + 1
xrc0   RBL RWL0 VDD VSS replica_cell
xrc1   RBL RWL1 VDD VSS replica_cell
xrc2   RBL RWL2 VDD VSS replica_cell
xrc3   RBL RWL2 VDD VSS replica_cell
xrc4   RBL RWL3 VDD VSS replica_cell
xrc5   RBL RWL3 VDD VSS replica_cell
xrc6   RBL RWL3 VDD VSS replica_cell
xrc7   RBL RWL3 VDD VSS replica_cell
xrc8   RBL RWL4 VDD VSS replica_cell
xrc9   RBL RWL4 VDD VSS replica_cell
xrc10  RBL RWL4 VDD VSS replica_cell
xrc11  RBL RWL4 VDD VSS replica_cell
xrc12  RBL RWL4 VDD VSS replica_cell
xrc13  RBL RWL4 VDD VSS replica_cell
xrc14  RBL RWL4 VDD VSS replica_cell
xrc15  RBL RWL4 VDD VSS replica_cell

* BLB is tied to VDD. WDE, D and SAE are tied to VSS, so that the write
* driver and sense amplifier only load RBL.
xpre0  RBL VDD PCB VDD             precharge
xload0 RBL VDD VSS                 bitline_load
xwd0   RBL VDD VSS VSS VDD VSS     write_driver
xsa0   RBL VDD VSS s0 sb0 VDD VSS  sense_amp

* ----------------------------------------------------------------------------
* Second slice: cells held off
* ----------------------------------------------------------------------------

xoff0   RBL VSS  VDD VSS replica_cell
xoff1   RBL VSS  VDD VSS replica_cell
xoff2   RBL VSS  VDD VSS replica_cell
xoff3   RBL VSS  VDD VSS replica_cell
xoff4   RBL VSS  VDD VSS replica_cell
xoff5   RBL VSS  VDD VSS replica_cell
xoff6   RBL VSS  VDD VSS replica_cell
xoff7   RBL VSS  VDD VSS replica_cell
xoff8   RBL VSS  VDD VSS replica_cell
xoff9   RBL VSS  VDD VSS replica_cell
xoff10  RBL VSS  VDD VSS replica_cell
xoff11  RBL VSS  VDD VSS replica_cell
xoff12  RBL VSS  VDD VSS replica_cell
xoff13  RBL VSS  VDD VSS replica_cell
xoff14  RBL VSS  VDD VSS replica_cell
xoff15  RBL VSS  VDD VSS replica_cell

xpre1  RBL VDD PCB VDD             precharge
xload1 RBL VDD VSS                 bitline_load
xwd1   RBL VDD VSS VSS VDD VSS     write_driver
xsa1   RBL VDD VSS s1 sb1 VDD VSS  sense_amp

* ----------------------------------------------------------------------------
* Segment loads
* ----------------------------------------------------------------------------

* Each segment carries the charge of a data wordline's 32 access gates. In a
* data row one access device of each cell has a source at 0 V and the other
* sits between two nodes at VDD, so the dummies are split the same way. A
* dummy with its source and drain at VSS inverts fully and takes more charge
* than an access device in saturation, hence fewer at VSS than at VDD.
xlow0    VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=4.62 ad=1.34 as=1.34 pd=9.82 ps=9.82
xhigh0   VDD RWL0 VDD VSS sky130_fd_pr__nfet_01v8 L=0.60 W=7.98 ad=2.314 as=2.314 pd=16.54 ps=16.54
xlow1    VSS RWL1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=4.62 ad=1.34 as=1.34 pd=9.82 ps=9.82
xhigh1   VDD RWL1 VDD VSS sky130_fd_pr__nfet_01v8 L=0.60 W=7.98 ad=2.314 as=2.314 pd=16.54 ps=16.54
xlow2    VSS RWL2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=4.20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xhigh2   VDD RWL2 VDD VSS sky130_fd_pr__nfet_01v8 L=0.60 W=7.56 ad=2.192 as=2.192 pd=15.7 ps=15.7
xlow3    VSS RWL3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=3.78 ad=1.096 as=1.096 pd=8.14 ps=8.14
xhigh3   VDD RWL3 VDD VSS sky130_fd_pr__nfet_01v8 L=0.60 W=6.30 ad=1.827 as=1.827 pd=13.18 ps=13.18
xlow4    VSS RWL4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xhigh4   VDD RWL4 VDD VSS sky130_fd_pr__nfet_01v8 L=0.60 W=4.20 ad=1.218 as=1.218 pd=8.98 ps=8.98

.ends replica_column
