wordline_rise testbench: every wordline's rise at the driver under a wordline load
* ============================================================================
* wordline_rise.sp    wordline rise time of the row decoder
* ============================================================================

.include ../build/spice/row_decoder.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
vss  vss  0 0

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

* One row a cycle of 4 ns: the address moves at 0.5 ns, WLEN is high from
* 2.0 ns to 3.5 ns.
vs_a0 s_a0 0 pwl(0n 0 4.5n 0 4.55n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd} 16.5n {vdd} 16.55n 0
+ 20.5n 0 20.55n {vdd} 24.5n {vdd} 24.55n 0 28.5n 0 28.55n {vdd} 32.5n {vdd} 32.55n 0 36.5n 0 36.55n {vdd}
+ 40.5n {vdd} 40.55n 0 44.5n 0 44.55n {vdd} 48.5n {vdd} 48.55n 0 52.5n 0 52.55n {vdd} 56.5n {vdd} 56.55n 0
+ 60.5n 0 60.55n {vdd})
vs_a1 s_a1 0 pwl(0n 0 8.5n 0 8.55n {vdd} 16.5n {vdd} 16.55n 0 24.5n 0 24.55n {vdd} 32.5n {vdd} 32.55n 0
+ 40.5n 0 40.55n {vdd} 48.5n {vdd} 48.55n 0 56.5n 0 56.55n {vdd})
vs_a2 s_a2 0 pwl(0n 0 16.5n 0 16.55n {vdd} 32.5n {vdd} 32.55n 0 48.5n 0 48.55n {vdd})
vs_a3 s_a3 0 pwl(0n 0 32.5n 0 32.55n {vdd})
vs_wlen s_wlen 0 pwl(0 0 2n 0 2.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 7.5n {vdd} 7.55n 0
+ 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0 14n 0 14.05n {vdd} 15.5n {vdd} 15.55n 0
+ 18n 0 18.05n {vdd} 19.5n {vdd} 19.55n 0 22n 0 22.05n {vdd} 23.5n {vdd} 23.55n 0
+ 26n 0 26.05n {vdd} 27.5n {vdd} 27.55n 0 30n 0 30.05n {vdd} 31.5n {vdd} 31.55n 0
+ 34n 0 34.05n {vdd} 35.5n {vdd} 35.55n 0 38n 0 38.05n {vdd} 39.5n {vdd} 39.55n 0
+ 42n 0 42.05n {vdd} 43.5n {vdd} 43.55n 0 46n 0 46.05n {vdd} 47.5n {vdd} 47.55n 0
+ 50n 0 50.05n {vdd} 51.5n {vdd} 51.55n 0 54n 0 54.05n {vdd} 55.5n {vdd} 55.55n 0
+ 58n 0 58.05n {vdd} 59.5n {vdd} 59.55n 0 62n 0 62.05n {vdd} 63.5n {vdd} 63.55n 0)

* The address buffers match the control's address latches. WLEN gets an x8
* buffer, the drive of the control's nand2_8, since it feeds 17 drivers.
xb_a0   s_a0   vss vss vddb vddb a0   sky130_fd_sc_hd__buf_2
xb_a1   s_a1   vss vss vddb vddb a1   sky130_fd_sc_hd__buf_2
xb_a2   s_a2   vss vss vddb vddb a2   sky130_fd_sc_hd__buf_2
xb_a3   s_a3   vss vss vddb vddb a3   sky130_fd_sc_hd__buf_2
xb_wlen s_wlen vss vss vddb vddb wlen sky130_fd_sc_hd__buf_8

* ----------------------------------------------------------------------------
* Row decoder and wordline loads
* ----------------------------------------------------------------------------

xdut a0 a1 a2 a3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wldum vdd vss row_decoder

* Each wordline carries the dummy wordline's load, which WLDUM carries inside
* the block: the 32 access gates as one gate of their length and the wire as
* a MIM.
xg0  vss wl0  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg1  vss wl1  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg2  vss wl2  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg3  vss wl3  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg4  vss wl4  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg5  vss wl5  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg6  vss wl6  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg7  vss wl7  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg8  vss wl8  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg9  vss wl9  vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg10 vss wl10 vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg11 vss wl11 vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg12 vss wl12 vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg13 vss wl13 vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg14 vss wl14 vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xg15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

xc0  wl0  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1  wl1  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2  wl2  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc3  wl3  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc4  wl4  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc5  wl5  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc6  wl6  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc7  wl7  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc8  wl8  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc9  wl9  vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc10 wl10 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc11 wl11 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc12 wl12 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc13 wl13 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc14 wl14 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc15 wl15 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu
.save v(vdd) v(wlen) v(wldum) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 5p 64n 0 5p

* Row k is selected in cycle k, so each wordline rises once. WLDUM rises in
* every cycle and is timed in the first.
.control
run
let low  = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
foreach line wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wldum
  meas tran edge trig v($line) val=$&low rise=1 targ v($line) val=$&high rise=1
  let rise = 1e12 * edge
  echo "rise_ps = $&rise"
end
rusage space
.endc

.end
