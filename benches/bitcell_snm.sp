bitcell_snm read static noise margin butterfly
* ============================================================================
* bitcell_snm.sp    read SNM butterfly of one bitcell
* ============================================================================

xdut bl blb wl vdd vss bitcell

* ---------------------------------------------------------------------------
* Read condition
* ---------------------------------------------------------------------------

vdd   vdd  0  {vdd}
vss   vss  0  0
vbl   bl   0  {vdd}
vblb  blb  0  {vdd}
vwl   wl   0  {vdd}

* ---------------------------------------------------------------------------
* Node forcing
* ---------------------------------------------------------------------------

* Each storage node has a sweep source behind a resistor that is switched
* between 1 ohm (forced) and 1 Tohm (free), so that both half curves come
* from the same instance and the same mismatch draw.
vforce_q   force_q   0  0
vforce_qb  force_qb  0  0
rforce_q   force_q   xdut.q   1e12
rforce_qb  force_qb  xdut.qb  1e12

.control
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set supply = $&vh

* QB against Q
alter rforce_q = 1
dc vforce_q 0 $supply 1m
wrdata butterfly_q.dat v(xdut.q) v(xdut.qb)

* Q against QB
alter rforce_q = 1e12
alter rforce_qb = 1
dc vforce_qb 0 $supply 1m
wrdata butterfly_qb.dat v(xdut.q) v(xdut.qb)
rusage space
.endc

.end
