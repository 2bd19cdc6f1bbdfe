* Arasnap bitline precharge and equaliser
.subckt arasnap_precharge BL BLB PCH_N VDD

* pull-ups, 1 um restores 35 fF from 0 V to within 5 mV of VDD in about 0.6 ns at ss, 1.08 V, -40 C
XPBL BL PCH_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPBLB BLB PCH_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* equaliser, half a pull-up, it only trims the last few mV between the lines
XPEQ BL PCH_N BLB VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
