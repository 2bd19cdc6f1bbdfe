* Arasnap sense amplifier, double-tail latch with output latch and Q driver
.subckt arasnap_senseamp DL DLB SAE SEL0 SEL1 PCH_N RST_N LSEL0 LSELB0 LSEL1 LSELB1 Q VDD VSS

* data-line precharge and equaliser
* 0.4 um restores the data lines in about 0.35 ns at ss and adds little junction to DL
XPDL DL PCH_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPDLB DLB PCH_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPDEQ DL PCH_N DLB VDD sg13_lv_pmos w=0.3u l=0.13u

* local SAE buffers, sized for the 6 um second tail and about 11 fF of drawn wire on each
XPSB SAEB SAE VDD VDD sg13_lv_pmos w=2u l=0.13u
XNSB SAEB SAE VSS VSS sg13_lv_nmos w=2u l=0.13u

* local leg selects, LSEL = SEL & !SAE
* The selected leg opens as SAE rises, and the first tail fires from SAED = !(SAEB | LSEL0 | LSEL1),
* so it comes only once both legs are off: the order holds by logic, not by a race of wires.
XPLS0A LSELB0 SEL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPLS0B LSELB0 SAEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNLS0A LSELB0 SEL0 NLS0 VSS sg13_lv_nmos w=0.6u l=0.13u
XNLS0B NLS0 SAEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPLS0 LSEL0 LSELB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNLS0 LSEL0 LSELB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPLS1A LSELB1 SEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPLS1B LSELB1 SAEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNLS1A LSELB1 SEL1 NLS1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNLS1B NLS1 SAEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPLS1 LSEL1 LSELB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNLS1 LSEL1 LSELB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* first-tail enable, NOR3 of SAEB and both local selects
XPSDA SDA SAEB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPSDB SDB LSEL0 SDA VDD sg13_lv_pmos w=1.5u l=0.13u
XPSDC SAED LSEL1 SDB VDD sg13_lv_pmos w=1.5u l=0.13u
XNSDA SAED SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNSDB SAED LSEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNSDC SAED LSEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* The first tail is deliberately weak. It lets the common source rise, so the input pair
* runs at low overdrive and high gm/I although its gates sit near VDD. It is fired from
* SAED, two gates after SAE has turned the reset devices off, because mismatched reset
* currents during the SAE edge otherwise dominate the offset.
XNT1 TAIL SAED VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair, 0.8 um2 each for offset, W/L of 20 for gm/I, DN falls first when DL is above DLB
XNIN DN DL TAIL VSS sg13_lv_nmos w=4u l=0.2u
XNINB DP DLB TAIL VSS sg13_lv_nmos w=4u l=0.2u

* first-stage reset, small to keep DN and DP light
XPRN DN SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPRP DP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* second tail, 6 um so the latch resolves before DN and DP have fully discharged; at ff, 1.32 V
* they reach ground while the latch still regenerates, and a weaker tail raised the offset
XPT2 TOP SAEB VDD VDD sg13_lv_pmos w=6u l=0.13u

* latch, held low while DN and DP are high, OA rises when DL is above DLB
* On the drawn slice at ff, 1.32 V the first stage's gain is spent before the latch decides,
* so the latch's own mismatch counts almost in full: 1.8 and 1.08 um2 for matching
XPLA OA OB TOP VDD sg13_lv_pmos w=3u l=0.6u
XPLB OB OA TOP VDD sg13_lv_pmos w=3u l=0.6u
XNLA OA OB VSS VSS sg13_lv_nmos w=1.8u l=0.6u
XNLB OB OA VSS VSS sg13_lv_nmos w=1.8u l=0.6u
* The release devices compare DN with DP before the latch regenerates, so their mismatch is
* divided only by the first stage's small gain: at 1 um over 0.2 um they gave as much offset as
* the input pair. 6 um over 0.4 um, 2.4 um2, for matching at the strength of 3 um over 0.2 um
XNRA OA DN VSS VSS sg13_lv_nmos w=6u l=0.4u
XNRB OB DP VSS VSS sg13_lv_nmos w=6u l=0.4u

* High-threshold inverters read the latch. Both latch nodes rise together before the
* latch regenerates, and a mid-rail threshold would glitch the output latch.
* PMOS 4x the NMOS puts the threshold well above the common-mode rise; 0.4 um NMOS for the
* 10 fF of drawn wire on SETN and CLRN, small beside the latch's own load on OA and OB
XPSA SETN OA VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNSA SETN OA VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPSB2 CLRN OB VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNSB2 CLRN OB VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* NAND output latch, RST_N forces LQB high and so Q low
* sized for about 12 fF of drawn wire on LQ and LQB, stacks widened to match the single pull-ups
XPQ1 LQ SETN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPQ2 LQ LQB VDD VDD sg13_lv_pmos w=1u l=0.13u
XNQ1 LQ SETN NQ VSS sg13_lv_nmos w=1.2u l=0.13u
XNQ2 NQ LQB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPB1 LQB CLRN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB2 LQB LQ VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB3 LQB RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u
XNB1 LQB CLRN NB1 VSS sg13_lv_nmos w=2u l=0.13u
XNB2 NB1 LQ NB2 VSS sg13_lv_nmos w=2u l=0.13u
XNB3 NB2 RST_N VSS VSS sg13_lv_nmos w=2u l=0.13u

* Q driver for one flip-flop input and 10 fF of wire, about 0.1 ns edges at ss
XPO Q LQB VDD VDD sg13_lv_pmos w=2u l=0.13u
XNO Q LQB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
