* loop-cut case: a flat extraction of a cut-down slice (cells 14 and 15, one mux leg)
* Devices are renumbered, the pull-down of cell 15's Q is drawn as two fingers, and
* coupling and ground capacitors touch the storage nodes.

.subckt arasnap_slice WL14 WL15 BL BLB DL DLB SEL1 SELB1 VDD VSS
X0 XCELL14_Q XCELL14_QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 XCELL14_Q XCELL14_QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u
X2 XCELL14_QB XCELL14_Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X3 XCELL14_QB XCELL14_Q VDD VDD sg13_lv_pmos w=0.15u l=0.18u
X4 BL WL14 XCELL14_Q VSS sg13_lv_nmos w=0.2u l=0.13u
X5 BLB WL14 XCELL14_QB VSS sg13_lv_nmos w=0.2u l=0.13u
X6 XCELL15_Q XCELL15_QB VSS VSS sg13_lv_nmos ad=0.034p pd=0.54u as=0.034p
+ ps=0.54u w=0.2u l=0.13u
X7 VSS XCELL15_QB XCELL15_Q VSS sg13_lv_nmos ad=0.034p pd=0.54u
+ as=0.034p ps=0.54u
+ w=0.2u l=0.13u
X8 VDD XCELL15_QB XCELL15_Q VDD sg13_lv_pmos w = 0.15u l = 0.18u
X9 XCELL15_QB XCELL15_Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X10 XCELL15_QB XCELL15_Q VDD VDD sg13_lv_pmos w=0.15u l=0.18u
X11 BL WL15 XCELL15_Q VSS sg13_lv_nmos w=0.2u l=0.13u
X12 XCELL15_QB WL15 BLB VSS sg13_lv_nmos w=0.2u l=0.13u
X13 BL SEL1 DL VSS sg13_lv_nmos w=0.6u l=0.13u
X14 BLB SEL1 DLB VSS sg13_lv_nmos w=0.6u l=0.13u
X15 BL SELB1 DL VDD sg13_lv_pmos w=0.6u l=0.13u
X16 BLB SELB1 DLB VDD sg13_lv_pmos w=0.6u l=0.13u
C0 XCELL15_Q VSS 0.214f
C1 XCELL15_Q XCELL15_QB 0.052f
C2 BL XCELL15_Q 0.011f
C3 XCELL15_QB VSS 0.208f
C4 WL15 XCELL15_QB 0.031f
C5 XCELL14_Q XCELL15_Q 0.002f
C6 BL VSS 3.27f
C7 BLB VSS 3.31f
C8 BL BLB 0.42f
.ends arasnap_slice
