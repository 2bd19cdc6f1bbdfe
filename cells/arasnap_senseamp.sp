* Arasnap sense amplifier, dynamic preamplifier into a latch, NAND output latch driving Q
.subckt arasnap_senseamp DL DLB SAE SEL0 SEL1 PCH_N RST_N LSEL0 LSELB0 LSEL1 LSELB1 Q VDD VSS

* data-line precharge and equaliser
XPDL DL PCH_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPDLB DLB PCH_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPDEQ DL PCH_N DLB VDD sg13_lv_pmos w=0.3u l=0.13u

* global select inverted once, static through a read
XPSN0 SELN0 SEL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNSN0 SELN0 SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPSN1 SELN1 SEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNSN1 SELN1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* local leg selects, LSEL = NOR(SAE, SELN) and LSELB its inverse
* SAE reaches its pull-down directly, so the leg starts to close one gate after SAE. The
* pull-ups must open the leg before the wordline when a read changes column, so they are wide.
XPLS0A PLS0 SELN0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPLS0B LSEL0 SAE PLS0 VDD sg13_lv_pmos w=1.5u l=0.13u
XNLS0A LSEL0 SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
XNLS0B LSEL0 SELN0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPLS1A PLS1 SELN1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPLS1B LSEL1 SAE PLS1 VDD sg13_lv_pmos w=1.5u l=0.13u
XNLS1A LSEL1 SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
XNLS1B LSEL1 SELN1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
* LSELB rises at SAE to close the leg's PMOS and falls at the start of a read to open it
XPLB0 LSELB0 LSEL0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNLB0 LSELB0 LSEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPLB1 LSELB1 LSEL1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNLB1 LSELB1 LSEL1 VSS VSS sg13_lv_nmos w=1u l=0.13u

* tail enable, SAEDN = NAND(SAE, LSELB0, LSELB1)
* LSELB is the last of the leg's gates to switch, so the tail comes only once both legs are
* off. The latest input sits next to the output.
XPSDA SAEDN SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPSDB SAEDN LSELB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPSDC SAEDN LSELB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNSDC SAEDN LSELB1 NSD1 VSS sg13_lv_nmos w=1.5u l=0.13u
XNSDB NSD1 LSELB0 NSD2 VSS sg13_lv_nmos w=1.5u l=0.13u
XNSDA NSD2 SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPSD SAED SAEDN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNSD SAED SAEDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* first stage
* The tail is weak so that the common source rises and the pair runs at high gm/I. The reset
* devices turn off with SAE itself, well before the tail, because their mismatched currents
* would otherwise set the offset.
XNT1 TAIL SAED VSS VSS sg13_lv_nmos w=1u l=0.13u
XNIN DN DL TAIL VSS sg13_lv_nmos w=4u l=0.2u
XNINB DP DLB TAIL VSS sg13_lv_nmos w=4u l=0.2u
XPRN DN SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPRP DP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* second stage, fed from DN and DP with no clock of its own
* While DN and DP are high the PMOS inputs are off and the release devices hold OA and OB
* low, so there is no current path in reset. As DN falls its input turns on and its release
* turns off together, which doubles the second stage's gain and keeps the latch's own
* mismatch small against the signal.
XPIA SA DN VDD VDD sg13_lv_pmos w=3u l=0.13u
XPIB SB DP VDD VDD sg13_lv_pmos w=3u l=0.13u

* latch, OA rises when DL is above DLB
XPLA OA OB SA VDD sg13_lv_pmos w=1.2u l=0.2u
XPLB OB OA SB VDD sg13_lv_pmos w=1.2u l=0.2u
XNLA OA OB VSS VSS sg13_lv_nmos w=0.8u l=0.2u
XNLB OB OA VSS VSS sg13_lv_nmos w=0.8u l=0.2u
XNRA OA DN VSS VSS sg13_lv_nmos w=2.4u l=0.3u
XNRB OB DP VSS VSS sg13_lv_nmos w=2.4u l=0.3u

* latch readout
* OA and OB rise together by about 0.1 V before the latch regenerates, far below the trip
* point of these inverters, so SETN and CLRN never fall together.
XPSA SETN OA VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNSA SETN OA VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPSB CLRN OB VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNSB CLRN OB VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* NAND output latch, Q is its set side and drives the output directly
* RST_N forces QB high and so Q low. The QB-side devices only hold the state, so they are small.
XPQ1 Q SETN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPQ2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNQ2 Q QB NQ VSS sg13_lv_nmos w=2u l=0.13u
XNQ1 NQ SETN VSS VSS sg13_lv_nmos w=2u l=0.13u
XPB1 QB CLRN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPB2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPB3 QB RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB1 QB CLRN NB1 VSS sg13_lv_nmos w=0.8u l=0.13u
XNB2 NB1 Q NB2 VSS sg13_lv_nmos w=0.8u l=0.13u
XNB3 NB2 RST_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends
