* arasnap_timing: delay line from CLK and the phase gates of the array periphery
.subckt arasnap_timing CLK RD WR CA PCH_N WLEN SAE WEN SEL0 SEL1 VDD VSS

* delay line, wordline tap
* One long-channel inverter sets the delay and a short-channel one restores the edge.
* The NMOS length sets CLK rising to TAPW, the PMOS length CLK falling to TAPW,
* which holds the precharge off until the wordline is down.
XPD1 D1 CLK VDD VDD sg13_lv_pmos w=0.3u l=1.5u
XND1 D1 CLK VSS VSS sg13_lv_nmos w=0.15u l=2u
* The PMOS is long so that the wordline waits for a slow PMOS as the unit's leg select does:
* at fs, 1.08 V, -40 C the leg opened 63 ps after WL15 with 0.13 um and 60 ps before it
* with 0.25 um.
XPD2 TAPW D1 VDD VDD sg13_lv_pmos w=1u l=0.25u
XND2 TAPW D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* sense tap, a replica row
* SAE has to track the cell, not the gates: a plain long-channel stage gave 23 mV at ss and
* 290 mV at ff. So the tap drives a replica wordline, sized and loaded like a row, and a
* replica of the cell's read stack discharges D3. The replica is gated by RD, not by WLEN,
* so it stays up while SAE shuts the real wordline off.
XPQ1 WLR_N RD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPQ2 WLR_N CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPQ3 WLR_N TAPW VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNQ3 WLR_N TAPW NQ3 VSS sg13_lv_nmos w=0.8u l=0.13u
XNQ2 NQ3 CLK NQ2 VSS sg13_lv_nmos w=0.8u l=0.13u
XNQ1 NQ2 RD VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* replica wordline driver and row load, as in the row decoder
XPRWL RWL WLR_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRWL RWL WLR_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRWLOAD RWL VDD VSS arasnap_wl_load
* estimated wire of a row, 16 cells of 1.15 fF as drawn
CRWL RWL VSS 18f

* replica read stacks, access and pull-down devices of the cell's sizes
* Two stacks average the mismatch of one. The MOS load on D3 trims SAE against the wordline.
* With every unit's extracted wire on SAE, the old 1.5 x 0.5 um load gave 241 mV at DL at sf,
* 1.08 V, -40 C and 369 mV at ff, 1.32 V, -40 C, so it is now minimum size: 175 and 274 mV
* there (read bench on the extracted slice and units).
XPD3 D3 RWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XND3A0 D3 RWL N30 VSS sg13_lv_nmos w=0.2u l=0.13u
XND3B0 N30 VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XND3A1 D3 RWL N31 VSS sg13_lv_nmos w=0.2u l=0.13u
XND3B1 N31 VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XCD3 VSS D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD4 TAPS D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND4 TAPS D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* access decode
XPAC1 ACCM RD VDD VDD sg13_lv_pmos w=1u l=0.13u
XPAC2 ACC_N WR ACCM VDD sg13_lv_pmos w=1u l=0.13u
XNAC1 ACC_N RD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNAC2 ACC_N WR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPAC ACC ACC_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAC ACC ACC_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPCA CA_N CA VDD VDD sg13_lv_pmos w=1u l=0.13u
XNCA CA_N CA VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* select enable with the hold, EN = ACC & !(SAE | RD & !CLK)
* A read holds both selects low from SAE to the next clock edge, so the leg that SAE closes
* does not reopen when SAE falls, and each select switches once a read.
* The hold lets go 0.19 ns after CLK rises at tt, 1.2 V, with the control register's CA, so
* the old column's select glitches by only 0.09 V on the power bench. The read bench moves CA
* 0.25 ns after the edge through 200 ohm, later than the register, and the old select then
* swings fully for about 0.1 ns at tt, 1.2 V.
XPCK CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNCK CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPEN1 ENM1 ACC_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XPEN2 ENM2 SAE ENM1 VDD sg13_lv_pmos w=2u l=0.13u
XPEN3 EN RD ENM2 VDD sg13_lv_pmos w=2u l=0.13u
XPEN4 EN CLKB ENM2 VDD sg13_lv_pmos w=2u l=0.13u
XNEN1 EN ACC_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNEN2 EN SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNEN3 EN CLKB NEN3 VSS sg13_lv_nmos w=0.5u l=0.13u
XNEN4 NEN3 RD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* leg selects, SEL = EN & leg
* NAND into an inverter, CA at the top of the stack since it arrives last. The inverter's
* PMOS opens the new leg. SEL takes 76 fC as it rises alone (63 fF) and 97 fC when the other
* select falls at the same time (tt, 1.2 V, read bench).
XPS1A SEL1_N EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPS1B SEL1_N CA VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNS1B SEL1_N CA NS1 VSS sg13_lv_nmos w=3u l=0.13u
XNS1A NS1 EN VSS VSS sg13_lv_nmos w=3u l=0.13u
XPS1D SEL1 SEL1_N VDD VDD sg13_lv_pmos w=10u l=0.13u
XNS1D SEL1 SEL1_N VSS VSS sg13_lv_nmos w=3u l=0.13u
XPS0A SEL0_N EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPS0B SEL0_N CA_N VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNS0B SEL0_N CA_N NS0 VSS sg13_lv_nmos w=3u l=0.13u
XNS0A NS0 EN VSS VSS sg13_lv_nmos w=3u l=0.13u
XPS0D SEL0 SEL0_N VDD VDD sg13_lv_pmos w=10u l=0.13u
XNS0D SEL0 SEL0_N VSS VSS sg13_lv_nmos w=3u l=0.13u

* precharge release, PCH_N = (RD | WR) & (CLK | TAPW)
* OAI22 of 2u series PMOS and 2u NMOS into the 14 um driver input
* TAPW holds the precharge off for one tap delay after CLK falls, so the wordline
* and the write drivers are off before the bitlines are pulled up. RD and WR go
* straight in, not through ACC, to release the precharge one gate sooner.
XPP1 PCHM CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
XPP2 PCH_I TAPW PCHM VDD sg13_lv_pmos w=2u l=0.13u
XPP3 PCHA RD VDD VDD sg13_lv_pmos w=2u l=0.13u
XPP4 PCH_I WR PCHA VDD sg13_lv_pmos w=2u l=0.13u
XNP1 PCH_I CLK PCHN VSS sg13_lv_nmos w=2u l=0.13u
XNP2 PCH_I TAPW PCHN VSS sg13_lv_nmos w=2u l=0.13u
XNP3 PCHN RD VSS VSS sg13_lv_nmos w=2u l=0.13u
XNP4 PCHN WR VSS VSS sg13_lv_nmos w=2u l=0.13u
* driver: the precharge gates and their wire over the eight units take 470 fC a read (390 fF
* at tt, 1.2 V). With a 4 um PMOS, PCH_N took 0.76 ns from 10 to 90 % at fs, 1.08 V, -40 C
* and reached 90 % only 84 ps before WL15.
XPPD PCH_N PCH_I VDD VDD sg13_lv_pmos w=10u l=0.13u
XNPD PCH_N PCH_I VSS VSS sg13_lv_nmos w=4u l=0.13u

* wordline enable, WLEN = ACC & CLK & TAPW & !SAE
* TAPW is at the top of the stack since it arrives last on the rising edge.
* The 1.2u stack of four pulls the 3 um driver input down in about one inverter delay.
XPW1 WLEN_N ACC VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPW2 WLEN_N CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPW3 WLEN_N TAPW VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPW4 WLEN_N SAE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNW3 WLEN_N TAPW NW3 VSS sg13_lv_nmos w=1.2u l=0.13u
XNW4 NW3 SAE_N NW4 VSS sg13_lv_nmos w=1.2u l=0.13u
XNW2 NW4 CLK NW2 VSS sg13_lv_nmos w=1.2u l=0.13u
XNW1 NW2 ACC VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* driver: 16 final NAND3 inputs of the row decoder plus wire, 36 fC a read (30 fF at tt, 1.2 V)
XPWD WLEN WLEN_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XNWD WLEN WLEN_N VSS VSS sg13_lv_nmos w=1u l=0.13u

* sense enable, SAE = RD & CLK & TAPS
* 1u NAND3 stack into a 4.5 um driver input
XPE1 SAE_N RD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPE2 SAE_N CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPE3 SAE_N TAPS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNE3 SAE_N TAPS NE3 VSS sg13_lv_nmos w=1u l=0.13u
XNE2 NE3 CLK NE2 VSS sg13_lv_nmos w=1u l=0.13u
XNE1 NE2 RD VSS VSS sg13_lv_nmos w=1u l=0.13u
* driver: eight tails and their reset devices, about 45 fF
XPED SAE SAE_N VDD VDD sg13_lv_pmos w=3u l=0.13u
XNED SAE SAE_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* write enable, WEN = WR & CLK & TAPW
* 1u NAND3 stack into a 3 um driver input
XPR1 WEN_N WR VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPR2 WEN_N CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPR3 WEN_N TAPW VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNR3 WEN_N TAPW NR3 VSS sg13_lv_nmos w=1u l=0.13u
XNR2 NR3 CLK NR2 VSS sg13_lv_nmos w=1u l=0.13u
XNR1 NR2 WR VSS VSS sg13_lv_nmos w=1u l=0.13u
* driver: eight write drivers, 24 um of NMOS gate, 69 fC a write (58 fF at tt, 1.2 V). Only
* its fall at CLK fall is timed, and the 1 um NMOS takes it well inside the tap delay.
XPRD WEN WEN_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRD WEN WEN_N VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
