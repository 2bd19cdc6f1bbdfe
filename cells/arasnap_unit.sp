* Arasnap column-pair unit: precharge and mux leg of both columns, write driver, sense amplifier
.subckt arasnap_unit BL0 BLB0 BL1 BLB1 DL DLB PCH_N SEL0 SEL1 WEN D SAE RST_N Q VDD VSS

* even column (leg 0) and odd column (leg 1)
XPRE0 BL0 BLB0 PCH_N VDD arasnap_precharge
XPRE1 BL1 BLB1 PCH_N VDD arasnap_precharge
XMUX0 BL0 BLB0 DL DLB LSEL0 LSELB0 VDD VSS arasnap_colmux
XMUX1 BL1 BLB1 DL DLB LSEL1 LSELB1 VDD VSS arasnap_colmux

* write and read
XWDRV DL DLB D WEN VDD VSS arasnap_wdrv
XSA DL DLB SAE SEL0 SEL1 PCH_N RST_N LSEL0 LSELB0 LSEL1 LSELB1 Q VDD VSS arasnap_senseamp
.ends arasnap_unit
