* ============================================================================
* row_decoder.spice    address predecode and 16 wordline drivers
* ============================================================================

.subckt row_decoder A0 A1 A2 A3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLDUM VDD VSS

* ----------------------------------------------------------------------------
* Predecode
* ----------------------------------------------------------------------------

xlow   A0 A1 PL0 PL1 PL2 PL3 VDD VSS predecoder
xhigh  A2 A3 PH0 PH1 PH2 PH3 VDD VSS predecoder

* ----------------------------------------------------------------------------
* Wordline drivers
* ----------------------------------------------------------------------------

xwl0   PL0 PH0 WLEN WL0   VDD VSS wl_driver
xwl1   PL1 PH0 WLEN WL1   VDD VSS wl_driver
xwl2   PL2 PH0 WLEN WL2   VDD VSS wl_driver
xwl3   PL3 PH0 WLEN WL3   VDD VSS wl_driver
xwl4   PL0 PH1 WLEN WL4   VDD VSS wl_driver
xwl5   PL1 PH1 WLEN WL5   VDD VSS wl_driver
xwl6   PL2 PH1 WLEN WL6   VDD VSS wl_driver
xwl7   PL3 PH1 WLEN WL7   VDD VSS wl_driver
xwl8   PL0 PH2 WLEN WL8   VDD VSS wl_driver
xwl9   PL1 PH2 WLEN WL9   VDD VSS wl_driver
xwl10  PL2 PH2 WLEN WL10  VDD VSS wl_driver
xwl11  PL3 PH2 WLEN WL11  VDD VSS wl_driver
xwl12  PL0 PH3 WLEN WL12  VDD VSS wl_driver
xwl13  PL1 PH3 WLEN WL13  VDD VSS wl_driver
xwl14  PL2 PH3 WLEN WL14  VDD VSS wl_driver
xwl15  PL3 PH3 WLEN WL15  VDD VSS wl_driver

* ----------------------------------------------------------------------------
* Dummy wordline
* ----------------------------------------------------------------------------

* Precharge and the input latches wait for WLDUM. Its load stands for the 32
* access gates of a data wordline, as one gate of their length, and about its
* 22 fF of extracted wire, as a MIM, so that it falls no sooner than the
* selected row.
xwldum  VDD VDD WLEN WLDUM VDD VSS wl_driver
xgwldum VSS WLDUM VSS VSS sky130_fd_pr__nfet_01v8 L=0.60 W=13.44 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xcwldum WLDUM VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.ends row_decoder
