* Arasnap rows 0 to 14 as one wordline for the columns that are not simulated
*
* Columns 0 to 14 hold a real cell in row 15 only. A read of another row then gave bits 0 to 6
* no differential, and their latches stalled ngspice at the balance point, so each such column
* gets one stand-in cell on WLR (arasnap_column). The drawn macro has no such gate. Only the
* rising edge is timed, two gates after the wordline.
.subckt arasnap_rows_any WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WLR VDD VSS
* NOR of WL0 to WL3
XPA0 PA0 WL0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPA1 PA1 WL1 PA0 VDD sg13_lv_pmos w=1u l=0.13u
XPA2 PA2 WL2 PA1 VDD sg13_lv_pmos w=1u l=0.13u
XPA3 NA WL3 PA2 VDD sg13_lv_pmos w=1u l=0.13u
XNA0 NA WL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNA1 NA WL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNA2 NA WL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNA3 NA WL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NOR of WL4 to WL7
XPB0 PB0 WL4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB1 PB1 WL5 PB0 VDD sg13_lv_pmos w=1u l=0.13u
XPB2 PB2 WL6 PB1 VDD sg13_lv_pmos w=1u l=0.13u
XPB3 NB WL7 PB2 VDD sg13_lv_pmos w=1u l=0.13u
XNB0 NB WL4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB1 NB WL5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB2 NB WL6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB3 NB WL7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NOR of WL8 to WL11
XPC0 PC0 WL8 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC1 PC1 WL9 PC0 VDD sg13_lv_pmos w=1u l=0.13u
XPC2 PC2 WL10 PC1 VDD sg13_lv_pmos w=1u l=0.13u
XPC3 NC WL11 PC2 VDD sg13_lv_pmos w=1u l=0.13u
XNC0 NC WL8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNC1 NC WL9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNC2 NC WL10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNC3 NC WL11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NOR of WL12 to WL14
XPD0 PD0 WL12 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD1 PD1 WL13 PD0 VDD sg13_lv_pmos w=1u l=0.13u
XPD2 ND WL14 PD1 VDD sg13_lv_pmos w=1u l=0.13u
XND0 ND WL12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XND1 ND WL13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XND2 ND WL14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NAND4, its PMOS wide enough to drive the 15 stand-in access gates
XPW0 WLR NA VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW1 WLR NB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW2 WLR NC VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW3 WLR ND VDD VDD sg13_lv_pmos w=1u l=0.13u
XNW0 WLR NA NW0 VSS sg13_lv_nmos w=0.6u l=0.13u
XNW1 NW0 NB NW1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNW2 NW1 NC NW2 VSS sg13_lv_nmos w=0.6u l=0.13u
XNW3 NW2 ND VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends arasnap_rows_any
