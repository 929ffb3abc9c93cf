wordline_charge testbench: replica segments against a data wordline
* ============================================================================
* wordline_charge.sp    charge of each replica segment and of a data wordline
* ============================================================================

.include ../spice/column.spice
.include ../spice/replica_column.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Data column, row 3 raised
* ----------------------------------------------------------------------------

* The bitlines are held at VDD as at the start of a read, and every cell
* holds Q low, so each cell has one access device in saturation and one
* between two nodes at VDD. A data wordline crosses 16 such slices.
xcol vss vss vss wl3 vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss vss s sb bl blb vdd vss column
.ic v(xcol.xcell0_q)=0 v(xcol.xcell1_q)=0 v(xcol.xcell2_q)=0 v(xcol.xcell3_q)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell5_q)=0 v(xcol.xcell6_q)=0 v(xcol.xcell7_q)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell9_q)=0 v(xcol.xcell10_q)=0 v(xcol.xcell11_q)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell13_q)=0 v(xcol.xcell14_q)=0 v(xcol.xcell15_q)=0
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
vwl  wl3 0 pwl(0 0 1n 0 1.1n {vdd})

* ----------------------------------------------------------------------------
* Replica column, one segment raised at a time
* ----------------------------------------------------------------------------

* RBL is held at VDD. Each segment rises 100 ps after the previous one has
* fallen, and the others are held low meanwhile.
xrep rwl0 rwl1 rwl2 rwl3 rwl4 vdd rbl vdd vss replica_column
vrbl  rbl  0 {vdd}
vrwl0 rwl0 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vrwl1 rwl1 0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0)
vrwl2 rwl2 0 pwl(0 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0)
vrwl3 rwl3 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0)
vrwl4 rwl4 0 pwl(0 0 13n 0 13.1n {vdd} 15n {vdd} 15.1n 0)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu
.save i(vwl) i(vrwl0) i(vrwl1) i(vrwl2) i(vrwl3) i(vrwl4)
.tran 2p 16n

.control
run
meas tran charge_wl integ i(vwl)   from=0.9n  to=2.9n
meas tran charge_0  integ i(vrwl0) from=0.9n  to=2.9n
meas tran charge_1  integ i(vrwl1) from=3.9n  to=5.9n
meas tran charge_2  integ i(vrwl2) from=6.9n  to=8.9n
meas tran charge_3  integ i(vrwl3) from=9.9n  to=11.9n
meas tran charge_4  integ i(vrwl4) from=12.9n to=14.9n
let wordline_fc = -16e15 * charge_wl
let segment0 = charge_0 / (16 * charge_wl)
let segment1 = charge_1 / (16 * charge_wl)
let segment2 = charge_2 / (16 * charge_wl)
let segment3 = charge_3 / (16 * charge_wl)
let segment4 = charge_4 / (16 * charge_wl)
print wordline_fc segment0 segment1 segment2 segment3 segment4
.endc

.end
