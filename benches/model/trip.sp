detector trip
* ============================================================================
* trip.sp    DC transfer of the RBL detector
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd  vdd 0 {vdd}
xrt  rbl 0 vdd sae doneb done wlrdb vdd 0 replica_timing
vrbl rbl 0 {vdd}
csae sae 0 1f

.dc vrbl 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
run
wrdata trip.txt v(xrt.det)
rusage space
.endc

.end
