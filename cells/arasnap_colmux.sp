* Arasnap column mux leg
.subckt arasnap_colmux BL BLB DL DLB SEL SELB VDD VSS

* NMOS carries the write pull-down, 3x the cell's 0.2 um access device so the bitline gets near 0 V
XNBL BL SEL DL VSS sg13_lv_nmos w=0.6u l=0.13u
XNBLB BLB SEL DLB VSS sg13_lv_nmos w=0.6u l=0.13u

* PMOS passes the read differential near VDD, where the NMOS is nearly off
* same width as the NMOS, to keep about 1 fF of junction on each of BL and DL
XPBL BL SELB DL VDD sg13_lv_pmos w=1.2u l=0.13u
XPBLB BLB SELB DLB VDD sg13_lv_pmos w=1.2u l=0.13u
.ends
