* ============================================================================
* core.spice    array core: row decoder, 16 columns, replica column
* ============================================================================

.subckt core A0 A1 A2 A3 WLEN WLDUM
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCB WDE SAE
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RBL VDD VSS

* Rows
xrow A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLDUM VDD VSS row_decoder

* Column slices
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D0 SAE S0 SB0 BL0 BLB0 VDD VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D1 SAE S1 SB1 BL1 BLB1 VDD VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D2 SAE S2 SB2 BL2 BLB2 VDD VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D3 SAE S3 SB3 BL3 BLB3 VDD VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D4 SAE S4 SB4 BL4 BLB4 VDD VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D5 SAE S5 SB5 BL5 BLB5 VDD VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D6 SAE S6 SB6 BL6 BLB6 VDD VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D7 SAE S7 SB7 BL7 BLB7 VDD VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D8 SAE S8 SB8 BL8 BLB8 VDD VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D9 SAE S9 SB9 BL9 BLB9 VDD VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D10 SAE S10 SB10 BL10 BLB10 VDD VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D11 SAE S11 SB11 BL11 BLB11 VDD VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D12 SAE S12 SB12 BL12 BLB12 VDD VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D13 SAE S13 SB13 BL13 BLB13 VDD VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D14 SAE S14 SB14 BL14 BLB14 VDD VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCB WDE D15 SAE S15 SB15 BL15 BLB15 VDD VSS column

* Replica column
xrep RWL0 RWL1 RWL2 RWL3 RWL4 PCB RBL VDD VSS replica_column

.ends core
