bitline and replica bitline charge
* ============================================================================
* charge.sp    charge drawn from BL and RBL on a falling ramp
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include macro.spice

.param ramp_start = 1n
.param ramp       = 2n

* ----------------------------------------------------------------------------
* Lines as before the wordline rises
* ----------------------------------------------------------------------------

* Every device on each line is there, held as in a read before the wordline
* rises: precharge and write driver off, the sense amplifier's isolation on
* and every wordline low. Cell 0 holds the 0 that a read discharges BL from,
* the other rows hold 1.
vdd  vdd 0 {vdd}
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 s sb bl blb vdd 0 column
vbl  bl  0 pwl(0 {vdd} {ramp_start} {vdd} {ramp_start + ramp} 0)
vblb blb 0 {vdd}
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_qb)=0 v(xcol.xcell1_q)={vdd}
.ic v(xcol.xcell2_qb)=0 v(xcol.xcell2_q)={vdd}
.ic v(xcol.xcell3_qb)=0 v(xcol.xcell3_q)={vdd}
.ic v(xcol.xcell4_qb)=0 v(xcol.xcell4_q)={vdd}
.ic v(xcol.xcell5_qb)=0 v(xcol.xcell5_q)={vdd}
.ic v(xcol.xcell6_qb)=0 v(xcol.xcell6_q)={vdd}
.ic v(xcol.xcell7_qb)=0 v(xcol.xcell7_q)={vdd}
.ic v(xcol.xcell8_qb)=0 v(xcol.xcell8_q)={vdd}
.ic v(xcol.xcell9_qb)=0 v(xcol.xcell9_q)={vdd}
.ic v(xcol.xcell10_qb)=0 v(xcol.xcell10_q)={vdd}
.ic v(xcol.xcell11_qb)=0 v(xcol.xcell11_q)={vdd}
.ic v(xcol.xcell12_qb)=0 v(xcol.xcell12_q)={vdd}
.ic v(xcol.xcell13_qb)=0 v(xcol.xcell13_q)={vdd}
.ic v(xcol.xcell14_qb)=0 v(xcol.xcell14_q)={vdd}
.ic v(xcol.xcell15_qb)=0 v(xcol.xcell15_q)={vdd}

* RBL carries the replica column, RWLEN low, and the detector's input.
xrep 0 vdd vdd vdd vdd vdd rbl vdd 0 replica_path
xrt  rbl 0 vdd sae doneb done wlrdb vdd 0 replica_timing
vrbl rbl 0 pwl(0 {vdd} {ramp_start} {vdd} {ramp_start + ramp} 0)
csae sae 0 1f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A slow ramp lets the sense amplifier's inner nodes follow BL below the
* isolation PMOS threshold, which a read does not, so the fast ramp is about
* a read's bitline slope (1 mV/ps). RBL is also run on a ramp as slow as
* code 0's fall, because the detector's input lifts RBL as it switches.
.option klu
.tran 2p {ramp_start + ramp}

.control
set wr_singlescale
set wr_vecnames
run
wrdata charge.txt v(bl) i(vbl) v(rbl) i(vrbl)
rusage space
.endc

.end
