bitline_cap testbench: RBL charge against a data bitline's over one swing
* ============================================================================
* bitline_cap.sp    effective C_BL and C_RBL from the charge they take
* ============================================================================

.include ../spice/column.spice
.include ../spice/replica_column.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Column and replica column as during sensing
* ----------------------------------------------------------------------------

* Wordlines, write drivers and SAE are low and precharge is released, so BL
* sees its cells' access junctions, every periphery device and its wire.
* Every data cell holds Q low, as every replica cell does.
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss vss s sb bl blb vdd vss column
xrep vss vss vss vss vss vdd rbl vdd vss replica_column
.ic v(xcol.xcell0_q)=0  v(xcol.xcell1_q)=0  v(xcol.xcell2_q)=0  v(xcol.xcell3_q)=0
.ic v(xcol.xcell4_q)=0  v(xcol.xcell5_q)=0  v(xcol.xcell6_q)=0  v(xcol.xcell7_q)=0
.ic v(xcol.xcell8_q)=0  v(xcol.xcell9_q)=0  v(xcol.xcell10_q)=0 v(xcol.xcell11_q)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell13_q)=0 v(xcol.xcell14_q)=0 v(xcol.xcell15_q)=0

* Both lines are pulled from VDD down to half the supply, where the
* detector trips, in 1 ns.
.param swing = {vdd / 2}
vbl  bl  0 pwl(0 {vdd} 1n {vdd} 2n {vdd - swing})
vrbl rbl 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - swing})
vblb blb 0 {vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu
.save i(vbl) i(vrbl) v(bl) v(rbl)
.tran 2p 2n

.control
run
meas tran charge_bl  integ i(vbl)  from=1n to=2n
meas tran charge_rbl integ i(vrbl) from=1n to=2n
let last = length(time) - 1
let c_bl_ff  = 1e15 * abs(charge_bl) / (v(bl)[0] - v(bl)[last])
let c_rbl_ff = 1e15 * abs(charge_rbl) / (v(rbl)[0] - v(rbl)[last])
let ratio    = c_rbl_ff / c_bl_ff
print c_bl_ff c_rbl_ff ratio
rusage space
.endc

.end
