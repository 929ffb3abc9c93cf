precharge current into RBL
* ============================================================================
* precharge.sp    RBL's precharge current against the line and PCB
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include grids.inc

.param line_step  = 0.025
.param line_above = 0.1

.csparam line_top  = {vdd + line_above + line_step / 2}
.csparam line_step = {line_step}

* ----------------------------------------------------------------------------
* RBL's precharges
* ----------------------------------------------------------------------------

* As in the replica column's two slices, the BLB side of each at VDD. The
* line is swept past VDD because PCB's gate charge lifts RBL as it rises.
vdd   vdd  0 {vdd}
xpre0 line vdd pcb vdd precharge
xpre1 line vdd pcb vdd precharge
vline line 0 {vdd}
vpcb  pcb  0 0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level $gate_levels
  alter vpcb dc = $level
  dc vline 0 $&line_top $&line_step
  wrdata precharge.txt i(vline)
  destroy all
end
rusage space
.endc

.end
