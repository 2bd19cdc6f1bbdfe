* Arasnap bitline load, the 15 cells of a column that are not simulated, wordlines low
* (arasnap_column adds the access device that reads them on BLB, so that side has 14 here)
*
* One kit access device a side with m=15, sized as the cell's, so the bitlines get the
* cells' drain junctions and off-state leakage. The copies share one mismatch draw.
* The cells hold the data that opposes a read of Q = 0 (BL discharging): they all store
* Q = 1, so their leakage pulls BLB down toward BL and the current from their high Q
* nodes holds BL up, both closing the differential.

.subckt arasnap_bl_load BL BLB VDD VSS
* Q = 1 behind BL
XPGQ BL VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u m=15
* QB = 0 behind BLB
XPGB BLB VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u m=14
.ends arasnap_bl_load
