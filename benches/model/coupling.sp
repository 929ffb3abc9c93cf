gate coupling onto the lines
* ============================================================================
* coupling.sp    small-signal gate capacitance onto RBL and BL
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include grids.inc

.param segment_cells = 8

.csparam segment_cells = {segment_cells}

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* PCB onto RBL's precharges
* ----------------------------------------------------------------------------

* One precharge in each replica slice, its BLB side at VDD, so each
* equalizer is a second pull-up onto RBL.
xpre0 line vdd pcb vdd precharge
xpre1 line vdd pcb vdd precharge
vline line 0 {vdd}
vpcb  pcb  0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Replica wordline onto RBL
* ----------------------------------------------------------------------------

* The drawn RWL4 segment (rows 8 to 15), taken per cell. Its strap and lane
* add about 0.2 fF a cell to the gate.
xrep 0 0 0 0 rwl vdd rbl vdd 0 replica_column
vrbl rbl 0 {vdd}
vrwl rwl 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Data wordline onto BL
* ----------------------------------------------------------------------------

* Cell 0 holds the 0 that a read discharges BL from, and its high node is
* held at VDD. Free DC solutions of the cell jumped to its other states.
xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 s sb bl blb vdd 0 column
vbl   bl  0 {vdd}
vblb  blb 0 {vdd}
vwl   wl0 0 dc 0 ac 1
vhold xcol.xcell0_qb 0 {vdd}
.nodeset v(xcol.xcell0_q)=0  v(xcol.xcell0_qb)={vdd}  v(xcol.xcell1_qb)=0  v(xcol.xcell1_q)={vdd}
.nodeset v(xcol.xcell2_qb)=0 v(xcol.xcell2_q)={vdd}   v(xcol.xcell3_qb)=0  v(xcol.xcell3_q)={vdd}
.nodeset v(xcol.xcell4_qb)=0 v(xcol.xcell4_q)={vdd}   v(xcol.xcell5_qb)=0  v(xcol.xcell5_q)={vdd}
.nodeset v(xcol.xcell6_qb)=0 v(xcol.xcell6_q)={vdd}   v(xcol.xcell7_qb)=0  v(xcol.xcell7_q)={vdd}
.nodeset v(xcol.xcell8_qb)=0 v(xcol.xcell8_q)={vdd}   v(xcol.xcell9_qb)=0  v(xcol.xcell9_q)={vdd}
.nodeset v(xcol.xcell10_qb)=0 v(xcol.xcell10_q)={vdd} v(xcol.xcell11_qb)=0 v(xcol.xcell11_q)={vdd}
.nodeset v(xcol.xcell12_qb)=0 v(xcol.xcell12_q)={vdd} v(xcol.xcell13_qb)=0 v(xcol.xcell13_q)={vdd}
.nodeset v(xcol.xcell14_qb)=0 v(xcol.xcell14_q)={vdd} v(xcol.xcell15_qb)=0 v(xcol.xcell15_q)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu

* Every line is held at VDD, where it is as its gate rises in a read. The
* capacitance is the imaginary part of the line's current at 1 MHz over
* omega (6283185.307).
.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level $gate_levels
  alter vpcb dc = $level
  alter vrwl dc = $level
  alter vwl dc = $level
  ac lin 1 1meg 1meg
  let c_pcb = imag(i(vline)) / 6283185.307
  let c_rwl = imag(i(vrbl)) / 6283185.307 / $&segment_cells
  let c_wl = imag(i(vbl)) / 6283185.307
  wrdata coupling.txt c_pcb c_rwl c_wl
  destroy all
end
rusage space
.endc

.end
