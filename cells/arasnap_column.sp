* arasnap_column: a column other than 15, its row-15 cell over the load of the other rows
* Its precharge is in the column-pair unit.
.include arasnap_bitcell.sp
.include arasnap_bl_load.sp

.subckt arasnap_column BL BLB WL15 WLR VDD VSS
XCELL15 BL BLB WL15 VDD VSS arasnap_bitcell
XLOAD BL BLB VDD VSS arasnap_bl_load
* rows 0 to 14 read as one cell storing 1, on whenever one of their wordlines is
* (arasnap_rows_any): access and pull-down devices of the cell's sizes, the pull-down's gate
* on the high storage node
XRPG BLB WLR RQB VSS sg13_lv_nmos w=0.2u l=0.13u
XRPD RQB VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends arasnap_column
