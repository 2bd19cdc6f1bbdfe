* Arasnap write driver
.subckt arasnap_wdrv DL DLB D WEN VDD VSS

* data inverter, minimum size, it drives two gates
XPDB DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNDB DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* stacked pull-downs, enable device on the data-line side
* 1.5 um each pulls BL below 0.1 VDD in about 0.25 ns through the mux leg at ss and sf, -40 C
XNDLE DL WEN NDL VSS sg13_lv_nmos w=1.5u l=0.13u
XNDLD NDL DB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XNDBE DLB WEN NDB VSS sg13_lv_nmos w=1.5u l=0.13u
XNDBD NDB D VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends
