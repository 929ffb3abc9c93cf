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
* A data wordline carries 32 access gates (0.42/0.60) and its wire. Each
* segment carries the gates of its own cells, one NMOS gate of the same
* length for the rest, and the extracted wire of a data wordline
* (rbl_wire.inc).
xgate0 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=12.6  ad=3.654 as=3.654 pd=25.78 ps=25.78
xgate1 VSS RWL1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=12.6  ad=3.654 as=3.654 pd=25.78 ps=25.78
xgate2 VSS RWL2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=11.76 ad=3.4104 as=3.4104 pd=24.1 ps=24.1
xgate3 VSS RWL3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=10.08 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xgate4 VSS RWL4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=6.72  ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* ----------------------------------------------------------------------------
* RBL load: twice a data bitline's, part for part
* ----------------------------------------------------------------------------

* RBL carries the same mix of MIM, junction and wire as BL, so that
* C_RBL / C_BL holds when the MIM corner moves apart from the MOS corner.
* The precharge and bitline_load have both sides on RBL. The write drivers
* and sense amplifiers are held off with their other side at VDD.
xpre   RBL RBL PCB VDD                 precharge
xload  RBL RBL VSS                     bitline_load
xwd0   RBL VDD VSS VSS VDD VSS         write_driver
xwd1   RBL VDD VSS VSS VDD VSS         write_driver
xsa0   RBL VDD VSS sa_s0 sa_sb0 VDD VSS sense_amp
xsa1   RBL VDD VSS sa_s1 sa_sb1 VDD VSS sense_amp

* Access junctions of 16 more cells, wordlines off
xoff0  RBL VSS VDD VSS replica_cell
xoff1  RBL VSS VDD VSS replica_cell
xoff2  RBL VSS VDD VSS replica_cell
xoff3  RBL VSS VDD VSS replica_cell
xoff4  RBL VSS VDD VSS replica_cell
xoff5  RBL VSS VDD VSS replica_cell
xoff6  RBL VSS VDD VSS replica_cell
xoff7  RBL VSS VDD VSS replica_cell
xoff8  RBL VSS VDD VSS replica_cell
xoff9  RBL VSS VDD VSS replica_cell
xoff10 RBL VSS VDD VSS replica_cell
xoff11 RBL VSS VDD VSS replica_cell
xoff12 RBL VSS VDD VSS replica_cell
xoff13 RBL VSS VDD VSS replica_cell
xoff14 RBL VSS VDD VSS replica_cell
xoff15 RBL VSS VDD VSS replica_cell

* Wire on RBL and the replica wordlines, from the drawn column
.include ../build/spice/rbl_wire.inc

.ends replica_column
