* arasnap_rowdec: static row decoder, two 2-to-4 predecoders and 16 WLEN-gated wordline drivers
.subckt arasnap_rowdec RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
* minimum NMOS and a 2:1 PMOS, each drives only two predecoder inputs
XPI0 RA0_N RA0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI0 RA0_N RA0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPI1 RA1_N RA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI1 RA1_N RA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPI2 RA2_N RA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI2 RA2_N RA2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPI3 RA3_N RA3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI3 RA3_N RA3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* predecoder A, PAk high when RA1:RA0 = k
* Each output is a NOR2 of the two address lines that must be low for it.
* Its series PMOS is 3x the NMOS for a near-balanced edge into four final NAND3 inputs.
XPA0A PA0M RA1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPA0B PA0 RA0 PA0M VDD sg13_lv_pmos w=1.2u l=0.13u
XNA0A PA0 RA1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNA0B PA0 RA0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPA1A PA1M RA1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPA1B PA1 RA0_N PA1M VDD sg13_lv_pmos w=1.2u l=0.13u
XNA1A PA1 RA1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNA1B PA1 RA0_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPA2A PA2M RA1_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPA2B PA2 RA0 PA2M VDD sg13_lv_pmos w=1.2u l=0.13u
XNA2A PA2 RA1_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNA2B PA2 RA0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPA3A PA3M RA1_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPA3B PA3 RA0_N PA3M VDD sg13_lv_pmos w=1.2u l=0.13u
XNA3A PA3 RA1_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNA3B PA3 RA0_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* predecoder B, PBk high when RA3:RA2 = k
XPB0A PB0M RA3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB0B PB0 RA2 PB0M VDD sg13_lv_pmos w=1.2u l=0.13u
XNB0A PB0 RA3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNB0B PB0 RA2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPB1A PB1M RA3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB1B PB1 RA2_N PB1M VDD sg13_lv_pmos w=1.2u l=0.13u
XNB1A PB1 RA3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNB1B PB1 RA2_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPB2A PB2M RA3_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB2B PB2 RA2 PB2M VDD sg13_lv_pmos w=1.2u l=0.13u
XNB2A PB2 RA3_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNB2B PB2 RA2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPB3A PB3M RA3_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB3B PB3 RA2_N PB3M VDD sg13_lv_pmos w=1.2u l=0.13u
XNB3A PB3 RA3_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNB3B PB3 RA2_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* final NAND3 and wordline driver, row r on PA(r mod 4) and PB(r div 4)
* WLEN sits at the top of the NMOS stack because it arrives last
* The 0.8u NMOS stack of the NAND3 pulls the driver input down quickly. Its 0.5u PMOS are
* enough because the wordline falls well before the precharge returns.
* The 2u driver PMOS lifts about 25 fF (16 cells of two access gates and 8 fF of wire).
* The 0.6u driver NMOS only has to hold and discharge the line.
XP0A WL0_N PA0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP0B WL0_N PB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP0E WL0_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN0E WL0_N WLEN N0E VSS sg13_lv_nmos w=0.8u l=0.13u
XN0B N0E PB0 N0B VSS sg13_lv_nmos w=0.8u l=0.13u
XN0A N0B PA0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD0 WL0 WL0_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND0 WL0 WL0_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP1A WL1_N PA1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP1B WL1_N PB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP1E WL1_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN1E WL1_N WLEN N1E VSS sg13_lv_nmos w=0.8u l=0.13u
XN1B N1E PB0 N1B VSS sg13_lv_nmos w=0.8u l=0.13u
XN1A N1B PA1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD1 WL1 WL1_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND1 WL1 WL1_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP2A WL2_N PA2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP2B WL2_N PB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP2E WL2_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN2E WL2_N WLEN N2E VSS sg13_lv_nmos w=0.8u l=0.13u
XN2B N2E PB0 N2B VSS sg13_lv_nmos w=0.8u l=0.13u
XN2A N2B PA2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD2 WL2 WL2_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND2 WL2 WL2_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP3A WL3_N PA3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP3B WL3_N PB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP3E WL3_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN3E WL3_N WLEN N3E VSS sg13_lv_nmos w=0.8u l=0.13u
XN3B N3E PB0 N3B VSS sg13_lv_nmos w=0.8u l=0.13u
XN3A N3B PA3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD3 WL3 WL3_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND3 WL3 WL3_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP4A WL4_N PA0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP4B WL4_N PB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP4E WL4_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN4E WL4_N WLEN N4E VSS sg13_lv_nmos w=0.8u l=0.13u
XN4B N4E PB1 N4B VSS sg13_lv_nmos w=0.8u l=0.13u
XN4A N4B PA0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD4 WL4 WL4_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND4 WL4 WL4_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP5A WL5_N PA1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP5B WL5_N PB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP5E WL5_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN5E WL5_N WLEN N5E VSS sg13_lv_nmos w=0.8u l=0.13u
XN5B N5E PB1 N5B VSS sg13_lv_nmos w=0.8u l=0.13u
XN5A N5B PA1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD5 WL5 WL5_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND5 WL5 WL5_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP6A WL6_N PA2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP6B WL6_N PB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP6E WL6_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN6E WL6_N WLEN N6E VSS sg13_lv_nmos w=0.8u l=0.13u
XN6B N6E PB1 N6B VSS sg13_lv_nmos w=0.8u l=0.13u
XN6A N6B PA2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD6 WL6 WL6_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND6 WL6 WL6_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP7A WL7_N PA3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP7B WL7_N PB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP7E WL7_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN7E WL7_N WLEN N7E VSS sg13_lv_nmos w=0.8u l=0.13u
XN7B N7E PB1 N7B VSS sg13_lv_nmos w=0.8u l=0.13u
XN7A N7B PA3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD7 WL7 WL7_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND7 WL7 WL7_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP8A WL8_N PA0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP8B WL8_N PB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP8E WL8_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN8E WL8_N WLEN N8E VSS sg13_lv_nmos w=0.8u l=0.13u
XN8B N8E PB2 N8B VSS sg13_lv_nmos w=0.8u l=0.13u
XN8A N8B PA0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD8 WL8 WL8_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND8 WL8 WL8_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP9A WL9_N PA1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP9B WL9_N PB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP9E WL9_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN9E WL9_N WLEN N9E VSS sg13_lv_nmos w=0.8u l=0.13u
XN9B N9E PB2 N9B VSS sg13_lv_nmos w=0.8u l=0.13u
XN9A N9B PA1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD9 WL9 WL9_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND9 WL9 WL9_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP10A WL10_N PA2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP10B WL10_N PB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP10E WL10_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN10E WL10_N WLEN N10E VSS sg13_lv_nmos w=0.8u l=0.13u
XN10B N10E PB2 N10B VSS sg13_lv_nmos w=0.8u l=0.13u
XN10A N10B PA2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD10 WL10 WL10_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND10 WL10 WL10_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP11A WL11_N PA3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP11B WL11_N PB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP11E WL11_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN11E WL11_N WLEN N11E VSS sg13_lv_nmos w=0.8u l=0.13u
XN11B N11E PB2 N11B VSS sg13_lv_nmos w=0.8u l=0.13u
XN11A N11B PA3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD11 WL11 WL11_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND11 WL11 WL11_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP12A WL12_N PA0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP12B WL12_N PB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP12E WL12_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN12E WL12_N WLEN N12E VSS sg13_lv_nmos w=0.8u l=0.13u
XN12B N12E PB3 N12B VSS sg13_lv_nmos w=0.8u l=0.13u
XN12A N12B PA0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD12 WL12 WL12_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND12 WL12 WL12_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP13A WL13_N PA1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP13B WL13_N PB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP13E WL13_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN13E WL13_N WLEN N13E VSS sg13_lv_nmos w=0.8u l=0.13u
XN13B N13E PB3 N13B VSS sg13_lv_nmos w=0.8u l=0.13u
XN13A N13B PA1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD13 WL13 WL13_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND13 WL13 WL13_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP14A WL14_N PA2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP14B WL14_N PB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP14E WL14_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN14E WL14_N WLEN N14E VSS sg13_lv_nmos w=0.8u l=0.13u
XN14B N14E PB3 N14B VSS sg13_lv_nmos w=0.8u l=0.13u
XN14A N14B PA2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD14 WL14 WL14_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND14 WL14 WL14_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XP15A WL15_N PA3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP15B WL15_N PB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP15E WL15_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN15E WL15_N WLEN N15E VSS sg13_lv_nmos w=0.8u l=0.13u
XN15B N15E PB3 N15B VSS sg13_lv_nmos w=0.8u l=0.13u
XN15A N15B PA3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD15 WL15 WL15_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XND15 WL15 WL15_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
