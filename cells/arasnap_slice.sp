* arasnap_slice: column 15's 16 cells over bit 7's column-pair unit, the drawn core
.subckt arasnap_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL BLB BL14 BLB14 DL DLB PCH_N SEL0 SEL1 WEN D SAE RST_N Q VDD VSS

* column 15, row 15 farthest from the periphery
XCELL0 BL BLB WL0 VDD VSS arasnap_bitcell
XCELL1 BL BLB WL1 VDD VSS arasnap_bitcell
XCELL2 BL BLB WL2 VDD VSS arasnap_bitcell
XCELL3 BL BLB WL3 VDD VSS arasnap_bitcell
XCELL4 BL BLB WL4 VDD VSS arasnap_bitcell
XCELL5 BL BLB WL5 VDD VSS arasnap_bitcell
XCELL6 BL BLB WL6 VDD VSS arasnap_bitcell
XCELL7 BL BLB WL7 VDD VSS arasnap_bitcell
XCELL8 BL BLB WL8 VDD VSS arasnap_bitcell
XCELL9 BL BLB WL9 VDD VSS arasnap_bitcell
XCELL10 BL BLB WL10 VDD VSS arasnap_bitcell
XCELL11 BL BLB WL11 VDD VSS arasnap_bitcell
XCELL12 BL BLB WL12 VDD VSS arasnap_bitcell
XCELL13 BL BLB WL13 VDD VSS arasnap_bitcell
XCELL14 BL BLB WL14 VDD VSS arasnap_bitcell
XCELL15 BL BLB WL15 VDD VSS arasnap_bitcell

* column 14 reaches the unit through its bitline ports
XUNIT BL14 BLB14 BL BLB DL DLB PCH_N SEL0 SEL1 WEN D SAE RST_N Q VDD VSS arasnap_unit
.ends arasnap_slice
