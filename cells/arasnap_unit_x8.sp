* Arasnap row of eight column-pair units, bits 0 to 7 from the left, as they abut under the array
.subckt arasnap_unit_x8
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10
+ BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7
+ DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 PCH_N SEL0 SEL1 WEN D0 D1 D2 D3 D4 D5 D6 D7 SAE RST_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

XUNIT0 BL0 BLB0 BL1 BLB1 DL0 DLB0 PCH_N SEL0 SEL1 WEN D0 SAE RST_N Q0 VDD VSS arasnap_unit
XUNIT1 BL2 BLB2 BL3 BLB3 DL1 DLB1 PCH_N SEL0 SEL1 WEN D1 SAE RST_N Q1 VDD VSS arasnap_unit
XUNIT2 BL4 BLB4 BL5 BLB5 DL2 DLB2 PCH_N SEL0 SEL1 WEN D2 SAE RST_N Q2 VDD VSS arasnap_unit
XUNIT3 BL6 BLB6 BL7 BLB7 DL3 DLB3 PCH_N SEL0 SEL1 WEN D3 SAE RST_N Q3 VDD VSS arasnap_unit
XUNIT4 BL8 BLB8 BL9 BLB9 DL4 DLB4 PCH_N SEL0 SEL1 WEN D4 SAE RST_N Q4 VDD VSS arasnap_unit
XUNIT5 BL10 BLB10 BL11 BLB11 DL5 DLB5 PCH_N SEL0 SEL1 WEN D5 SAE RST_N Q5 VDD VSS arasnap_unit
XUNIT6 BL12 BLB12 BL13 BLB13 DL6 DLB6 PCH_N SEL0 SEL1 WEN D6 SAE RST_N Q6 VDD VSS arasnap_unit
XUNIT7 BL14 BLB14 BL15 BLB15 DL7 DLB7 PCH_N SEL0 SEL1 WEN D7 SAE RST_N Q7 VDD VSS arasnap_unit
.ends arasnap_unit_x8
