* arasnap_column: a column other than 15, its row-15 cell over the load of the other rows
* Its precharge is in the column-pair unit.
.include arasnap_bitcell.sp
.include arasnap_bl_load.sp

.subckt arasnap_column BL BLB WL15 VDD VSS
XCELL15 BL BLB WL15 VDD VSS arasnap_bitcell
XLOAD BL BLB VDD VSS arasnap_bl_load
.ends arasnap_column
