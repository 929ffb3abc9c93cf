sense amplifier share of the split
* ============================================================================
* sense.sp    split that the sense amplifiers add while SAE rises
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include macro.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param trim_code   = 15
.param c_bl        = 107.1f
.param sae_wire    = 121.3f
.param t_stop      = 11n
.param pulse_start = 0.6n
.param pulse_stop  = 0.95n

.include ../trim_sources.inc
.include replica_read.inc

* ----------------------------------------------------------------------------
* Sense amplifiers on set splits
* ----------------------------------------------------------------------------

* Each amplifier sits on a bitline pair of c_bl each, held at VDD through
* 1 Gohm. A current pulse pulls BL down by fraction of VDD and ends before
* RWLEN rises, so the split stands still until the amplifier acts on it.
* With 16 drawn columns in place of these pairs the share came within 0.5 mV
* at sf_n40C_1v50, 1.5 V, and that run took 5 minutes.
.subckt sensed_pair sae bl blb vdd params: fraction = 0
.param current = {c_bl * fraction * vdd / (pulse_stop - pulse_start - 20p)}
xsa    bl blb sae s sb vdd 0 sense_amp
cbl    bl  0 {c_bl}
rhold  bl  vdd 1g
cblb   blb 0 {c_bl}
rholdb blb vdd 1g
ipull  bl  0 pwl(0 0 {pulse_start} 0 {pulse_start + 10p} {current}
+ {pulse_stop - 10p} {current} {pulse_stop} 0)
.ends

* From no split to that of code 0, as fractions of VDD
xpair0  sae bl0  blb0  vdd sensed_pair fraction = 0
xpair1  sae bl1  blb1  vdd sensed_pair fraction = 0.015
xpair2  sae bl2  blb2  vdd sensed_pair fraction = 0.03
xpair3  sae bl3  blb3  vdd sensed_pair fraction = 0.05
xpair4  sae bl4  blb4  vdd sensed_pair fraction = 0.07
xpair5  sae bl5  blb5  vdd sensed_pair fraction = 0.09
xpair6  sae bl6  blb6  vdd sensed_pair fraction = 0.11
xpair7  sae bl7  blb7  vdd sensed_pair fraction = 0.14
xpair8  sae bl8  blb8  vdd sensed_pair fraction = 0.17
xpair9  sae bl9  blb9  vdd sensed_pair fraction = 0.21
xpair10 sae bl10 blb10 vdd sensed_pair fraction = 0.26
xpair11 sae bl11 blb11 vdd sensed_pair fraction = 0.33
xpair12 sae bl12 blb12 vdd sensed_pair fraction = 0.42
xpair13 sae bl13 blb13 vdd sensed_pair fraction = 0.55
xpair14 sae bl14 blb14 vdd sensed_pair fraction = 0.7
xpair15 sae bl15 blb15 vdd sensed_pair fraction = 0.85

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
wrdata sense.txt v(doneb) v(sae) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
rusage space
.endc

.end
