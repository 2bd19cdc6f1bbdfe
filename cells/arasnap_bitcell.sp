* Arasnap 6T bitcell, storage nodes Q (BL side) and QB
*
* Sizes were chosen from measured margins. Each row below is one size set, run with the
* rnm and wm benches and a DC read and standby bench on the kit's corner libraries,
* nominal devices, 1.08 V unless noted. rnm is the read noise margin at fs 85 C, wm the
* write margin at sf -40 C (bitlines driven to the rails), iread the read current at
* ss -40 C (BL and WL at VDD), leak the standby current at ff 1.32 V 85 C. CR and PR are
* the drawn W/L ratios pull-down over access and pull-up over access. MC is rnm mean minus
* 3 sigma over 30 mismatch samples at fs 85 C.
*
*   PD W/L     PU W/L     PG W/L     CR   PR    rnm   wm    iread  leak   MC
*   0.30/0.13  0.15/0.13  0.15/0.13  2.0  1.00  168   370   29.8   1.82   133
*   0.30/0.13  0.15/0.13  0.20/0.13  1.5  0.75  177   357   29.0   1.72
*   0.225/0.13 0.15/0.13  0.15/0.13  1.5  1.00  155   386   26.7   1.71
*   0.30/0.13  0.15/0.18  0.15/0.13  2.0  0.72  158   473   29.8   1.62
*   0.225/0.13 0.15/0.18  0.15/0.13  1.5  0.72  145   478   26.7   1.50
*   0.30/0.13  0.15/0.25  0.15/0.13  2.0  0.52  150   493   29.8   1.43
*   0.30/0.18  0.15/0.18  0.15/0.18  2.0  1.00  147   431   27.2   3.21
*   0.40/0.13  0.15/0.13  0.20/0.13  2.0  0.75  193   337   32.8   1.91   164
*   0.40/0.13  0.15/0.15  0.20/0.13  2.0  0.65  188   411
*   0.40/0.13  0.15/0.18  0.20/0.13  2.0  0.54  183   454   32.8   1.71   153   chosen
*   (mV, mV, uA, nA, mV)
*
* With the chosen sizes, signoff sim of signoff/arasnap.toml gives at 1.08 V a read noise
* margin of 142 mV mean minus 3 sigma (30 samples, ff 85 C, the worst of the five corners
* at -40 and 85 C), a write margin of 325.7 mV at worst (sf -40 C), written through the mux
* leg and write driver of the extracted slice, and 1.72 nA a bit from the leakage bench at
* ff 1.32 V 85 C.
*
* Two kit effects steer this more than the ratios do. A 0.15 um NMOS has a lower threshold
* than a 0.20 um one (inverse narrow-width effect): at tt it carries more current at 0.6 V
* gate drive and only 7 % less at 1.2 V, so the wider access device eases the read disturb.
* The lv NMOS leaks more as L grows (reverse short-channel effect), so every NMOS stays at
* 0.13 um and only the PMOS is lengthened.

.subckt arasnap_bitcell BL BLB WL VDD VSS

* inverter driving Q
* pull-down twice the access device, for the read noise margin
XPDQ Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* pull-up at minimum width and lengthened, for the write margin and its own leakage
XPUQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u

* inverter driving QB
XPDB QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPUB QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.18u

* access devices
* 0.2 um rather than 0.15 um for its higher threshold, still 33 uA read current at ss -40 C
XPGQ BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u
XPGB BLB WL QB VSS sg13_lv_nmos w=0.2u l=0.13u

.ends arasnap_bitcell
