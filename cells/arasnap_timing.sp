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

* sense tap, a replica row and bitline
* SAE has to track the cell, not the gates: a plain long-channel stage gave 23 mV at ss and
* 290 mV at ff. So the tap drives a replica wordline, sized and loaded like a row, which
* turns on two copies of the cell's read stack on a replica bitline D3. The replica is gated
* by RD, not by WLEN, so it stays up while SAE shuts the real wordline off.
XPQ1 WLR_N RD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPQ2 WLR_N CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPQ3 WLR_N TAPW VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNQ3 WLR_N TAPW NQ3 VSS sg13_lv_nmos w=0.8u l=0.13u
XNQ2 NQ3 CLK NQ2 VSS sg13_lv_nmos w=0.8u l=0.13u
XNQ1 NQ2 RD VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* replica wordline driver, as in the row decoder
XPRWL RWL WLR_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRWL RWL WLR_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* replica row, the access gates of 16 cells
* Cells 0 and 1 are the read stacks on D3, whose other side holds a high node. In cells 2 to
* 15 one side conducts, with both ends tied low so that it draws no current, and the other
* holds a high node under a precharged bitline, as in the row loads of the core.
XRHI0 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI1 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO2 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI2 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO3 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI3 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO4 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI4 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO5 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI5 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO6 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI6 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO7 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI7 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO8 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI8 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO9 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI9 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO10 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI10 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO11 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI11 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO12 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI12 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO13 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI13 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO14 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI14 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRLO15 VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRHI15 VDD RWL VDD VSS sg13_lv_nmos w=0.2u l=0.13u
* estimated wire of the replica row, a drawn row's 16 cells of 1.15 fF
CRWL RWL VSS 18f

* replica bitline, a column of 16 cells
* Two cells read (access and pull-down devices of the cell's sizes) and average each other's
* mismatch. The other 14 hold a high node behind an access device that stays off, so D3
* carries a bitline's junctions and wire and SAE follows the cell's current over corners.
XPD3 D3 RWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XND3A0 D3 RWL N30 VSS sg13_lv_nmos w=0.2u l=0.13u
XND3B0 N30 VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XND3A1 D3 RWL N31 VSS sg13_lv_nmos w=0.2u l=0.13u
XND3B1 N31 VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XRPG2 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG3 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG4 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG5 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG6 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG7 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG8 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG9 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG10 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG11 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG12 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG13 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG14 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
XRPG15 D3 VSS VDD VSS sg13_lv_nmos w=0.2u l=0.13u
* estimated wire of a bitline, as for columns 0 to 14 of the core
CRBL D3 VSS 10.4f
* The MOS load sets the differential at SAE: 220 to 304 mV over the twelve read points.
XCD3 VSS D3 VSS VSS sg13_lv_nmos w=1u l=0.5u
* into the NAND3's 3 um of TAPS gate
XPD4 TAPS D3 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XND4 TAPS D3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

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
* TAPS arrives last and sits next to the output. The gate and its driver must stay fast: a
* slip that feeds them from RWL skips only the replica bitline, so their delay sets how early
* such an SAE fires.
XPE1 SAE_N RD VDD VDD sg13_lv_pmos w=1u l=0.13u
XPE2 SAE_N CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XPE3 SAE_N TAPS VDD VDD sg13_lv_pmos w=1u l=0.13u
XNE3 SAE_N TAPS NE3 VSS sg13_lv_nmos w=2u l=0.13u
XNE2 NE3 CLK NE2 VSS sg13_lv_nmos w=2u l=0.13u
XNE1 NE2 RD VSS VSS sg13_lv_nmos w=2u l=0.13u
* driver: eight units' tails, reset devices and local selects with their wire, about 220 fF
* (267 fC a read at tt, 1.2 V, on the extracted units)
* A 12 and 6 um driver over a 3 um stack was 30 ps faster at ff, 1.32 V, but added 6.9 uW of
* read power at tt, over half of it in the units, which draw more on sharper SAE edges.
XPED SAE SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
XNED SAE SAE_N VSS VSS sg13_lv_nmos w=2u l=0.13u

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
