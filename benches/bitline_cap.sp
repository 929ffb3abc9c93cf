bitline_cap testbench: effective BL and RBL capacitance by charge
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
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss vss s sb bl blb vdd vss column
xrep vss vss vss vss vss vdd rbl vdd vss replica_column

* Each line is pulled from VDD down over its own swing in 1 ns: BL by a
* large split, RBL to half the supply, where the detector trips.
.param bl_swing = 0.25
.param rbl_swing = {vdd / 2}
vbl  bl  0 pwl(0 {vdd} 1n {vdd} 2n {vdd - bl_swing})
vrbl rbl 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - rbl_swing})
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
.endc

.end
