* loop-cut case: the pull-up that drives qb is missing
.subckt arasnap_bitcell BL BLB WL VDD VSS
XPDQ Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPUQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPDB QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPGQ BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u
XPGB BLB WL QB VSS sg13_lv_nmos w=0.2u l=0.13u
.ends arasnap_bitcell
