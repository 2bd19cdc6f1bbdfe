* arasnap_column: a column other than 15, its row-15 cell over the load of the other rows
.include arasnap_bitcell.sp
.include arasnap_bl_load.sp
.include arasnap_precharge.sp

.subckt arasnap_column BL BLB WL15 PCH_N VDD VSS
XCELL15 BL BLB WL15 VDD VSS arasnap_bitcell
XLOAD BL BLB VDD VSS arasnap_bl_load
XPRE BL BLB PCH_N VDD arasnap_precharge
.ends arasnap_column
