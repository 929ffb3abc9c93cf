detector and SAE buffer on a replica discharge
* ============================================================================
* detector.sp    RBL slope, detector and SAE buffer delay at one code
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include macro.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param trim_code = 15
.param sae_wire  = 121.3f
.param t_stop    = 11n

.include ../trim_sources.inc
.include replica_read.inc

* ----------------------------------------------------------------------------
* SAE load
* ----------------------------------------------------------------------------

* 16 sense amplifiers as one instance, with the bitlines at VDD where they
* are as SAE rises, and 16 drawn SAE wires (sae_wire). The kit's devices
* take about 1.6 MB each, so each code is a run of its own.
xsa       vdd vdd sae s sb vdd 0 sense_amp m=16
csae_wire sae 0 {sae_wire}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu
.tran 0.01n {t_stop} 0 0.01n

.control
set wr_singlescale
set wr_vecnames
run
wrdata detector.txt v(rbl) v(doneb) v(sae)
rusage space
.endc

.end
