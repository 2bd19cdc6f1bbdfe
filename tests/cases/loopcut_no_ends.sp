* loop-cut case: the cell is cut off before its .ends
.subckt arasnap_bitcell BL BLB WL VDD VSS
XPDQ Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPUQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u
