* ============================================================================
* kresram.spice    16-word by 16-bit macro, top level
* ============================================================================

.include column.spice
.include replica_path.spice
.include row_decoder.spice

.subckt kresram CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 TRIM0 TRIM1 TRIM2 TRIM3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* Control and sense timing
xctl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WLDUM DONE WLRDB
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 PCB ACT WLEN RWLEN WDE VDD VSS control
xrt RBL RWLEN ACT SAE DONEB DONE WLRDB VDD VSS replica_timing
xrep RWLEN TRIM0 TRIM1 TRIM2 TRIM3 PCB RBL VDD VSS replica_path

* Rows
xrow AL0 AL1 AL2 AL3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLDUM VDD VSS row_decoder

* Column slices and output latches
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL0 SAE S0 SB0 BL0 BLB0 VDD VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL1 SAE S1 SB1 BL1 BLB1 VDD VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL2 SAE S2 SB2 BL2 BLB2 VDD VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL3 SAE S3 SB3 BL3 BLB3 VDD VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL4 SAE S4 SB4 BL4 BLB4 VDD VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL5 SAE S5 SB5 BL5 BLB5 VDD VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL6 SAE S6 SB6 BL6 BLB6 VDD VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL7 SAE S7 SB7 BL7 BLB7 VDD VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL8 SAE S8 SB8 BL8 BLB8 VDD VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL9 SAE S9 SB9 BL9 BLB9 VDD VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL10 SAE S10 SB10 BL10 BLB10 VDD VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL11 SAE S11 SB11 BL11 BLB11 VDD VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL12 SAE S12 SB12 BL12 BLB12 VDD VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL13 SAE S13 SB13 BL13 BLB13 VDD VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL14 SAE S14 SB14 BL14 BLB14 VDD VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE DL15 SAE S15 SB15 BL15 BLB15 VDD VSS column
xout0 S0 SB0 Q0 VDD VSS out_latch
xout1 S1 SB1 Q1 VDD VSS out_latch
xout2 S2 SB2 Q2 VDD VSS out_latch
xout3 S3 SB3 Q3 VDD VSS out_latch
xout4 S4 SB4 Q4 VDD VSS out_latch
xout5 S5 SB5 Q5 VDD VSS out_latch
xout6 S6 SB6 Q6 VDD VSS out_latch
xout7 S7 SB7 Q7 VDD VSS out_latch
xout8 S8 SB8 Q8 VDD VSS out_latch
xout9 S9 SB9 Q9 VDD VSS out_latch
xout10 S10 SB10 Q10 VDD VSS out_latch
xout11 S11 SB11 Q11 VDD VSS out_latch
xout12 S12 SB12 Q12 VDD VSS out_latch
xout13 S13 SB13 Q13 VDD VSS out_latch
xout14 S14 SB14 Q14 VDD VSS out_latch
xout15 S15 SB15 Q15 VDD VSS out_latch

* SAE, WDE, PCB and the wordlines carry their wire in the extracted columns.

.ends kresram
