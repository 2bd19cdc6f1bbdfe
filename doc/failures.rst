Design failures
===============

Each entry is a failure met while the macro was built, with its cause and the fix. Runs are named
by configuration, bench and corner.

Pattern run at 17 CPU minutes
-----------------------------

The first typical run of the pattern bench (``signoff sim signoff/arasnap.toml pattern --corner
tt_1p20V_27C``) took 17 CPU minutes against the plan's 6. Two causes were found. A ``.tran`` print
step of 20 ps without a maximum step made ngspice cap its internal step at 20 ps for the whole run,
and the sign-off's reltol of 1e-4 doubled the Newton work on 1,386 PSP devices. The deck now sets a
50 ps print step with a 500 ps maximum and ngspice's default reltol of 1e-3, which gave 7.9 CPU
minutes with zero errors and an access time 2 % longer (1.956 ns against 1.922 ns). A 2 ns maximum
step gave no further gain. The run is still above the plan's 6 minutes, as recorded in the README.

Leakage state check that always passed
--------------------------------------

The leakage bench's check that every cell sits at a full rail passed even with a cell set to the
wrong data. Inside ngspice's ``.control``, ``>`` and ``<`` are file redirections, so the
comparison wrote a file instead of testing. The check now uses ``gt`` and ``lt`` and was seen to
fail with a deliberately swapped initial state.

Sense amplifier offset of 17 to 30 mV
-------------------------------------

The first sense amplifier was a StrongARM latch with its inputs on DL and DLB. With the data lines
near VDD its input pair leaves saturation as soon as the tail fires, so the pair's gain does not
shield the latch's mismatch. Scratch runs of 8 to 12 mismatch samples at typical gave 17 to 30 mV
of offset sigma whatever the tail and latch sizes. It was replaced by a double-tail latch whose
first tail is weak, which lets the common source rise so the input pair works at low overdrive.

Reset devices setting the offset
--------------------------------

The double-tail latch still showed 13.9 mV of sigma (8 samples at typical). The first-stage reset
PMOS were still conducting while the tail turned on during the SAE edge, and their mismatched
currents dominated. The first tail now fires from SAE delayed by two local inverters, after the
reset devices are off. That gave 6.9 mV on the same 8 samples, and 9.06 mV over 30 samples
(``signoff sim signoff/arasnap.toml offset --corner tt_1p20V_27C --samples 30``).

Delay line too slow
-------------------

The first timing block put four inverters of L = 1 um in the delay line. The WLEN tap came at
1.48 ns at typical, and its slow edge cost another 0.3 ns in the four-high NAND of the wordline
enable. Each tap is now one long-channel inverter that sets the delay and one minimum-length
inverter that restores the edge, which put WLEN at 0.81 ns at typical.

Yosys script without the kit path
---------------------------------

Yosys scripts do not expand environment variables, so the Liberty path under ``$PDK_ROOT`` was not
found. synth/ctrl_spice.py substitutes the kit path before it runs Yosys.

Slow iterations at ss and -40 C
-------------------------------

A pattern run at ss, 1.08 V and -40 C took 28 CPU minutes, against 8 at typical. The number of
Newton iterations was the same as at ss and 27 C, but each took three times as long. The sparse
solver was reordering the matrix on the tiny pivots that the cold slow devices leave. A lower
pivot tolerance and, separately, a 1 TOhm shunt on every node each brought a 400 ns run from 132 s
back to 43 s.

Timestep failure at fs and 85 C
-------------------------------

With the lower pivot tolerance, and also with ngspice's defaults, the pattern run at fs, 1.08 V and
85 C stopped with "timestep too small" at the clock edge of cycle 88 (2.06 us), on the node clk. The
pattern and power decks now put a 1 TOhm shunt on every node (``.option rshunt=1e12``) in place of
the pivot tolerance. The same run then finished with zero errors and 2.71 ns of access, and the
shunt also kept the cold slow corner fast (8.7 CPU minutes with four runs sharing the machine).

Standby leakage above the plan's budget
---------------------------------------

The leakage bench gives 1.72 nA a bit at ff, 1.32 V and 85 C in the CI run (``signoff run
signoff/arasnap.toml``, bench leakage, corner ff_1p32V_85C), inside the specification's 5 nA but
above the plan's 1 nA budget. A scratch DC run at that corner, not kept in the project, put about
1.1 nA of it in the cell's two NMOS that are off in standby. Longer NMOS leak more on this kit
(reverse short-channel effect), and narrower ones gain almost nothing, so only the pull-up PMOS
were lengthened (0.18 um). The size sets in the bitcell file, each run with the leakage bench at
ff_1p32V_85C, show that this took the cell from 1.91 to 1.71 nA. No further fix was made.

Slice layout: minimum areas and grid
------------------------------------

The first drawing of the slice failed the kit's DRC in three ways. The Metal1 under a Via1 on the
contact strip of a 0.15 or 0.2 um device came to 0.089 um2 against the 0.09 um2 minimum (M1.d),
so the pad is now 0.32 um square. A Metal3 track that joins one riser to one strap came under the
0.144 um2 minimum (M3.d), so every track is at least 0.7 um long. Metal4 straps placed at the mean
x of their terminals fell off the 5 nm grid, so their start is rounded to 10 nm. An ntap1 of
1 x 0.5 um draws its nBuLay under 1 um wide (NBL.a), so the well ties are 1 x 1 um.

Slice layout: bitline load and data-line imbalance
--------------------------------------------------

The first slice that passed DRC and LVS put every device of a block in one row, stacked the Metal3
tracks of each band in the order of their leftmost terminal, and ran the Metal5 column lines 0.4 um
apart. The capacitors of its extracted netlist (``signoff run signoff/arasnap_slice.toml --only
drc,lvs,pex``), summed a net, gave 72 fF of wiring on BL, 14 fF of it to BLB, and 41.7 fF on DL
against 31.4 fF on DLB, because the sense amplifier's 64 um row ran DL and DLB on neighbouring
tracks of unequal length. The column was then centred between BL and BLB, whose Metal5 lines ran
1.4 um apart centre to centre with VSS shields beside them, BL and BLB (and DL and DLB) were given
one track height and mirror each other, and the sense amplifier was folded into six rows around
the axis with its input pair on top. The same run then gave 39.6 and 39.7 fF on BL and BLB, 16.0
and 15.7 fF on DL and DLB, and 9.1 and 9.0 fF on the first-stage outputs DN and DP. The bitcell and
the bitlines have since been redrawn, as the next entry describes.

Slice layout: bitcell six times the planned area
------------------------------------------------

The bitcell of those runs was one row of nine items, its six devices between two substrate ties
and a well tie, 14.2 um wide on a 4.835 um pitch. That is about six times the plan's 4 x 2.7 um,
and each bitline carried 39.6 fF of wiring.

The cell is now drawn in two rows. The NMOS row holds the access device and the pull-down of each
half, mirrored about the column axis, and the PMOS row holds each pull-up directly above its
pull-down, so one straight poly line is the gate of both. An N-well stripe 0.62 um wide runs up the
axis through every cell. Q and QB cross the axis on Metal1 at two heights, and each lands on a
poly flag of the far gate line. VSS runs on two Metal2 lines over the pull-down sources and VDD on
one on the axis. The wordline is a Metal3 line across the cell, halfway between the bitline pads
of neighbouring rows.

The cell holds no ties. Three tie rows, below row 0, between rows 7 and 8 and above row 15, each
hold a well tie on the stripe and two substrate ties, and the bottom one joins the array's Metal2
lines to the slice's Metal5 rails. A scratch measurement on the GDS, not kept in the project, put
every N+ point of the array within 8.8 um of a substrate tie, against the 20 um of LU.b. BL and BLB
are Metal4 lines 4.2 um apart, straight from the mux leg's strap to row 15, with no Metal5 above
them and no other Metal4 beside them in the array. The mux leg's select lines moved to 0.7 um from
the axis to make room.

Two problems were met on the way. The first compact drawing ended each storage-node wire short of
the far flag contact, so 32 gate contacts had no Metal1 (Cnt.h, M1.c) and LVS found every storage
node open. Each wire now ends 50 nm beyond its contact. With the wordline just above the bitline
pads, each row coupled 0.22 fF to BL and BL carried 11.8 fF (``signoff run
signoff/arasnap_slice.toml --only drc,lvs,pex``). Halfway up the cell it couples 0.13 fF, which
gave the figures below.

The figures come from ``signoff run signoff/arasnap_slice.toml --only drc,lvs,pex,faults``, which
passed DRC, LVS, extraction and both planted faults. The wiring of each net is the sum of the
capacitors on it in the netlist of ``signoff extract signoff/arasnap_slice.toml arasnap_slice``.

==========================================  ===================
Bitcell, width x pitch                       5.24 x 2.16 um
Tie row height                               1.25 um
Column, tie rows included                    38.3 um
Slice (arasnap_slice.area_um2)               13.6 x 108.9 um, 1480.7 um2
Wiring in all (arasnap_slice.wiring_fF)      254.7 fF
BL, BLB                                      10.36, 10.30 fF
DL, DLB                                      15.73, 15.44 fF
DN, DP                                       9.13, 9.01 fF
WL15 (one cell wide)                         1.07 fF
==========================================  ===================

Of the 10.36 fF on BL, 2.0 fF is coupling to the 16 wordlines, 0.8 fF to the cells' storage
nodes, 1.2 fF to DL, 1.0 fF to BLB, 0.4 fF to the precharge and select lines, and 4.9 fF to VSS
and VDD.

Timestep failure at the first edge after a shortened reset
----------------------------------------------------------

The pattern stimulus was shortened to a 20 ns supply ramp (5 to 25 ns), RST_N released at 40 ns
and the first clock edge at 60 ns. The typical run (``signoff sim signoff/arasnap.toml pattern
--corner tt_1p20V_27C``, deck timed alone with ngspice) then stopped with "timestep too small" at
60.53 ns, on the node clk, while PCH_N rose for the first write. The macro was quiet before the
edge, with no internal node moving faster than about 1 mV/ns. The same deck cut to the first few
cycles ran through with the first edge at 80 ns (20 ns or 40 ns ramp) and with the old 300 ns
start, so we took this as the solver's known weakness on SG13G2 MOS rather than a design fault.
The stimulus now ramps the supply from 5 to 45 ns, releases RST_N at 60 ns and starts the clock at
80 ns. Copies of that deck cut to four cycles, with the model sections and temperature of each
pattern corner edited in by hand, all ran through with Q at 0 before the first read; they are a
start-up screen, not sign-off runs.

Sense enable that did not track the cell
----------------------------------------

The first macro fired SAE from a long-channel stage of the delay line, 0.7 to 1.1 ns after the
wordline, and read at full rail. Each attempt below was run with the short read bench
(``signoff sim signoff/arasnap.toml read --corner NAME``), with the trial circuit in
cells/arasnap_timing.sp and the figure taken at the data lines when SAE crosses VDD/2.

1. The long-channel NMOS of the sense tap was shortened. At 0.13 um SAE rose with the wordline
   and the differential was 0 mV, although the latch still read right because it samples a
   little later. At 0.6 um the schematic slice gave 23 mV at ss, 1.08 V, -40 C and 291 mV at ff,
   1.32 V, 85 C. A long-channel gate speeds up at cold against the short-channel wordline path,
   while the cell slows, so no length suits every corner.
2. Two replica read stacks (the cell's access and pull-down devices in series) gated by TAPW
   discharged the tap node. The spread shrank to 46 to 114 mV over four corners, but at fs,
   1.08 V, 85 C SAE came before the wordline had risen, because the replica runs on fast NMOS and
   the wordline driver on slow PMOS. WLEN holds !SAE, so the wordline was cut off and no read took
   place (the measure of the wordline found nothing).
3. The stacks are now gated by a replica wordline with a row's driver and gate load, itself gated
   by RD rather than WLEN so that SAE cannot cut it off. On the schematic slice a 0.5 x 0.5 um
   capacitor gave 173 to 200 mV over the five corners at 1.08 V, -40 and 85 C, and 245 mV at ff,
   1.32 V.
4. On the first drawn slice (40 fF of wiring on each bitline) the same tap gave 30 to 73 mV, and
   at 85 C the data line lagged the bitline (30 against 78 mV at ss) through the 0.6 um PMOS of
   the mux leg. The PMOS is now 1.2 um. After the bitcell was redrawn (10 fF on each bitline) a
   1.5 x 0.5 um capacitor gave 158 to 184 mV at 1.08 V and 221 to 265 mV at ff, 1.32 V, with the
   replica row's wire estimate raised from 8 to 18 fF to match a drawn row.

Sense amplifier slowed by its drawn wiring
------------------------------------------

On the extracted slice every internal net of the sense amplifier carries about 9 to 13 fF of
wiring (SAEB, SAED, TAIL, DN, DP, OA, OB, SETN, CLRN, LQ, LQB). SAE to Q grew to about 2.2 ns at
ss, 1.08 V, 85 C, and the read bench's access to 3.8 ns. The local SAE buffers (1 um NMOS, 2 um
PMOS) and the NAND output latch (1 um pull-ups, 1.2 and 2 um stacks) were widened for that wire,
which brought the access to 3.27 ns there. Widening the high-threshold inverters as well
(1.8 um over 0.45 um) saved another 0.1 ns, but their gates load the latch nodes, and the offset
sigma on the schematic went from 8.7 to 10.0 mV over the same 8 samples (``signoff sim
signoff/arasnap.toml offset --corner tt_1p20V_27C --samples 8 --schematic``), so they stay at
0.6 um over 0.15 um.

Sense amplifier offset on the drawn slice
-----------------------------------------

The first drawn sense amplifier ran each of its net pairs on two tracks of their own, so one
net of each pair passed beside other wiring than its twin: DL coupled 0.49 fF to DP against
0.08 fF from DLB to DN, DN 0.35 fF to SAED against 0.07 fF from DP, and OA 1.43 fF to SAED
against 0.93 fF from OB. On the extracted slice the offset over 8 samples at tt
(``signoff sim signoff/arasnap.toml offset --corner tt_1p20V_27C --samples 8``) had a mean of
about 15 mV and a sigma of about 15 mV, against 8.7 mV on the schematic.

1. The input pair's gate tracks (DL, DLB) and drain tracks (DN, DP) now swap heights at the
   axis of the amplifier, so each net spends half its length on either track, and the latch
   rows are drawn mirrored about the same axis. The extraction then gave DL 1.47 fF to DN
   against 1.34 fF from DLB to DP, and equal couplings to SAED within 0.1 fF. Over 30 samples
   at tt the mean fell to -3.1 mV, but the sigma was 12.3 mV (10.3 mV on the schematic over
   the same seeds), above the 12 mV limit.
2. Hand runs of the schematic decks that ``signoff sim ... --schematic`` wrote, with the
   mismatch left on one group of devices at a time (30 samples at tt, the kit's mm_ok switch
   off on every other device), gave 6.1 mV from the input pair,
   6.0 mV from the release devices XNRA and XNRB, 7.5 mV from the four latch devices and
   0.4 mV from the reset and data-line precharge devices. The release devices compare DN with
   DP while the first stage's gain is still about 2. Widening them from 1 to 2 um gave 8.2 mV
   over 30 samples and to 3 um 7.6 mV; lengthening the latch to 0.3 um on top of 2 um release
   devices gave 7.9 mV, and halving the second tail alone 10.7 mV. The release devices are now
   3 um over 0.2 um, and the extracted slice gives 8.8 mV over 30 samples at tt.
3. At ss, 1.08 V, -40 C every sample of the offset bench reported that the search did not
   bracket the offset: SAE to Q takes about 1.8 ns on the drawn slice, and the bench stopped
   1.4 ns after SAE. Its transients now run to 6 ns.
4. At ff, 1.32 V, 85 C the same slice gave 16.7 mV over 30 samples, against 9.1 mV for the
   schematic there. A transient of one sample showed why: DN and DP fall to ground in about
   0.3 ns, the data lines, floating since the mux leg opened, are kicked down by 380 mV with
   them, and the input pair leaves saturation while the latch nodes, loaded by about 8 fF of
   wire each, have split by only 30 mV. Runs on the extracted netlist with the mismatch on one
   group at a time gave 13.2 mV from the latch and 10.4 mV from the release devices. Resizing
   the extracted devices (30 samples each): a second tail halved 19.8 mV, doubled 15.2 mV; a
   first tail halved 18.0 mV; release devices at 6 um 22.3 mV, at 1 over 0.4 um 21.1 mV;
   latch devices at 2 over 0.4 um (PMOS) and 1.2 over 0.4 um (NMOS) 13.4 mV, with the second
   tail doubled 12.5 mV, and release devices at 6 over 0.4 um on top 12.1 mV; latch devices
   at 3 over 0.6 um and 1.8 over 0.6 um with a 6 um second tail 11.7 mV, and with the 6 over
   0.4 um release devices 10.6 mV. That last set is drawn. Its wide PMOS and SAED buffer are
   split into fingers of 1.5 um, because a well over 3 um in both directions generates buried
   n-layer in the kit's rule deck, which met the tap's own at a corner (NBL.a).

Read access above the plan's budget on the drawn slice
------------------------------------------------------

The plan gives clock to Q 3.0 ns at ss, 1.08 V, 85 C, 1.0 ns of it from SAE to Q. The read
bench on the extracted slice (``signoff sim signoff/arasnap.toml read --corner ss_1p08V_m40C``,
the 85 C point) gave 3.27 ns with the first drawn sense amplifier once its buffers and output
latch were widened for their wire, 3.57 ns with 3 um release devices, and 4.13 ns with the
latch and release devices sized for the offset at ff, 1.32 V. Wider high-threshold inverters
(1.6 over 0.4 um) and SAE buffers (2 um, and 3 um for the SAED PMOS) brought it to 3.91 ns.
There, after SAE crosses VDD/2, SAEB falls at 0.20 ns, SAED rises at 0.34 ns, DN falls at
0.79 ns, OA rises at 1.21 ns, SETN falls at 1.60 ns, LQ rises at 1.82 ns and Q at 2.13 ns.
Every internal net of the sense amplifier carries 10 to 14 fF of drawn wire, and the latch
devices are long for matching, so the latch regenerates slowly. The limit of 5 ns is met with
1.1 ns to spare; the plan's 3.0 ns is not. A sense amplifier drawn compactly, with its
internal nets a few um long, is the repair, and it is not drawn yet.

A held bitline that sagged at the fast corner and 1.32 V
--------------------------------------------------------

The write-margin bench holds the undriven bitline at VDD through a resistor and fails when the
line sags by more than 10 mV, which is how a write driver pulling on the wrong line shows. In
``make crossings`` the bench stopped at ff, 1.32 V, -40 C with a sag of 10.8 mV: in the open-loop
sweep the cell's node on the held side is driven low, and its access device draws 108 uA from
the line, which the 100 ohm hold turned into 10.8 mV. A DC run of the slice's schematic with
both lines held at VDD put the write driver's pull through the leg at 158 uA at ss, 1.08 V,
-40 C, 192 uA at sf, -40 C and 440 uA at ff, 1.32 V, -40 C. With a 75 ohm hold the cell alone
gives at most 8.1 mV and the weakest driver at least 11.9 mV, so the 10 mV limit still tells
them apart; the bench at ff, 1.32 V, -40 C now gives a sag of 7.9 mV and a write margin of
482.7 mV. The case is kept as the row write_margin_high_supply in signoff/arasnap.toml.

Two layout builds that broke each other
---------------------------------------

In the CI run of the tree with the resized sense amplifier, the mux_well_tie fault was not
judged: its build stopped inside the kit's PCell library with "No such file or directory:
'/tmp/via_stack_code_pre.py'". The library writes that file under a fixed name in the temporary
directory while it loads and deletes it afterwards, and the two fault builds, each running the
layout script in its own copy of the project, ran at once and shared /tmp. The Makefile now
gives every layout build a temporary directory of its own inside its build tree.

Pattern runs that stopped on a timestep
---------------------------------------

The first CI run with the drawn slice in the macro lost three of its fourteen pattern runs to
"timestep too small" (ff, 1.32 V, -40 C at 662 ns; ff, 1.08 V, -40 C at 28 ns, during the
supply ramp; sf, 1.08 V, 85 C at 624 ns), each blaming the clock or reset input node. Runs by
hand of the decks that CI wrote: with the step ceiling back at 0.5 ns the two ff runs passed and
sf failed at 565 ns; 100 iterations a timepoint (itl4) and looser vntol and abstol failed at the
same points; a 10 GOhm shunt in place of 1 TOhm moved the ff, 1.32 V failure to 23.5 ns; a
charge tolerance of 1e-16 C passed all three but took about 12.5 CPU minutes a run and wrote
time points too close for the waveform file at typical; 1e-15 C passed all three and typical,
with 0 errors and access within 0.5 % of the earlier runs, at about 8.2 to 8.8 CPU minutes a
run with eight runs sharing the machine. The bench now uses 1e-15 C, and the pattern run's CPU
time stands above the plan's 6 minutes in signoff/pending.

Routed control logic late for the WLEN tap
------------------------------------------

The first run of the stock flow on the control logic (``python3 -m arasnap.flow`` with the
flow's defaults for ports and clock buffers) put RA at 0.78 ns after CLK at the slow Liberty
corner, against 0.27 ns for the synthesised netlist. A clock tree of sg13g2_buf_4 took 0.35 ns
and a port buffer on every output another 0.15 ns, while WLEN is timed from the macro's CLK pin
and leaves only 0.27 to 0.76 ns after the last predecoder output. The outputs now leave their
flip-flops without port buffers (BUFFER_PORTS_ARGS = -inputs) and the tree is built from
sg13g2_buf_8, which gave 0.61 ns with the derate and a setup slack of 0.0327 ns against the
0.64 ns budget (Control logic, "Output budget from the WLEN tap"). The routed netlist still costs about 0.14 ns of WLEN margin on
transistors.

Power grid too wide for a small core
------------------------------------

With a core utilisation of 30 % the stock power grid stopped in floorplanning (PDN-0185, 49.92 um
of core for 53.6 um of TopMetal1 straps and offset). The die is now fixed at 96 x 96 um with a
60 um core.

Read power above the plan's budget
----------------------------------

The power bench gave 0.089 mW on the first macro and 0.216 mW once the slice was drawn and the
sense amplifier resized, inside the specification's 0.3 mW but above the plan's 0.15 mW. To
find where it goes, the deck of ``signoff sim signoff/arasnap.toml power --corner tt_1p20V_27C``
was copied out of the project, each group of instances in the macro was fed through its own
0 V source, and the mean current of each was taken over the same four reads (160 to 240 ns). The
copy gave the same 0.216 mW. Of the 180 uA, the eight sense amplifiers draw 112 uA (14.1 uA
each, about 235 fF switched every read), the timing block 29 uA, the control registers 13 uA,
the 15 undrawn columns 12.5 uA, the rest of the slice about 10 uA and the row decoder 2.3 uA.

The sense amplifier's share grew with its resizing for offset on the drawn slice. Against the
first macro, its release devices went from 0.2 to 2.4 um2 of gate each, its latch devices from
0.2 and 0.12 um2 to 1.8 and 1.08 um2, its second tail from 2 to 6 um and its SAE buffers two to
three times wider, and both first-stage outputs (DN and DP) discharge fully on every read and
are recharged by the reset devices. No fix was made. A smaller release pair would give back
most of the power but raise the offset at ff, 1.32 V, where the drawn slice came to 16.7 mV
before the resizing.

Pattern run above the plan's CPU time
-------------------------------------

The plan allows 6 CPU minutes for one pattern run at typical. Its cost goes with devices times
time points, and the attempts so far, each on the typical deck that the sign-off writes and run
with ngspice by hand, were:

1. A 50 ps print step with a 500 ps ceiling and ngspice's default reltol of 1e-3 (the first
   entry above): 17 to 7.9 CPU minutes.
2. The KLU solver: 13 % less (394 against 452 s), not used because it has given destructive
   reads in SRAM simulations on this kit.
3. The pattern cut to the writes and reads of real cells and a shorter start-up: 9.47 to 6.70
   CPU minutes on the schematic slice.
4. A charge tolerance of 4e-15 C in place of 1e-15 C. Run side by side with the current deck
   at tt, 1.2 V, 27 C it took 387 against 520 s with 0 errors and access within 0.3 % (2.475
   against 2.469 ns), and it passed the three points that had failed at the default tolerance
   (ff, 1.32 and 1.08 V, -40 C; sf, 1.08 V, 85 C) and ss at -40 and 85 C and sf at -40 C. At tt,
   1.08 V, -40 C it stopped with "timestep too small" at 524 ns on the node clk, so the bench
   keeps 1e-15 C.

The drawn slice needs the tight charge tolerance, so the best working figure is the 8.4 CPU
minutes of the current deck. The plan's 6 minutes would need fewer cycles, and the pattern's
cycles are already cut to those that reach each real cell with both values, every checked read
following a read of the opposite value.

Model against transistors off by 7 to 8 %
-----------------------------------------

The first error-budget model (``signoff sim signoff/arasnap.toml model --corner NAME`` at the five
corners) agreed with the read bench to 7.3 to 8.0 %, above the model's value at tt, sf and fs and
below it at ss and ff. Two causes were found.

Starting the network from VDD gave 10.8 % at ss, 1.08 V, -40 C. The precharge release couples
the floating lines about 30 mV above VDD, where the mux leg's PMOS conducts better, so the model
now takes its starting levels from a run of the slice in which PCH_N rises. That gave the 7.3 to
8.0 % above.

Waveforms of the read bench at tt and sf then showed BLB and DLB falling within 2 mV of the
model, while BL and DL fell 12 to 18 mV further than the model allowed. A run of the slice with an
ideal 60 uA pull on BLB matched the model's network within 2 mV, so the extra came from outside
the slice. Column 14 shares DL and DLB through its leg, which is off, and its row-15 cell reads
with cell 15. The read bench left that cell to the operating point, which gave Q = 0 at tt and sf
(BL14 falls and drags DL down through 1.24 fF of drawn wire and the leg's junctions) and Q = 1 at
ss (BLB14 falls beside DLB and widens the split). The bench now sets the cell to Q = 0, the worse
case, and the model carries BL14 and BLB14 in its network with column 14's cell, load and wire
estimate. The sense differential at ss, 1.08 V, -40 C fell from 203.5 to 172.6 mV, and the model
agrees within 0.8 % at every corner.

With the cell set, the read bench at tt, 1.08 V, -40 C stopped with "timestep too small" at
0.9 ns on node rst_n, before anything switched. A copy of that deck with the cell's state given
by .nodeset ran, but the cell came up at Q = 1 regardless. The charge tolerance of 1e-15 C that
the pattern bench uses cured it (186.0 mV), so the read bench sets it too.

Offset linearisation that left its linear range
-----------------------------------------------

The model's offset sigma first shifted each sense-amplifier device by 1 mV from a zero input and
read OA minus OB at one time. Under mismatch (``signoff sim signoff/arasnap.toml model --corner
tt_1p20V_27C --samples 8``) two of the eight sample runs stopped, because the sample's own offset
had driven OA minus OB out of its linear growth before it was read. The model now first finds
the latch's balance point by bisection, as the offset bench does, and shifts each device from
there. Without mismatch this moved sigma_offset_mv from 6.61 to 6.56 mV at tt, 1.2 V, 27 C
(doc/model_records.rst), and every sample run then finished.

Wide-metal spacing hidden by a shielded check
---------------------------------------------

Our measure of the wide-metal spacing rules (layout/rules.py) passed two 0.5 um Metal2 lines
0.22 um apart over 3 um, and the notch of a U-shaped wide line. KLayout's separation check is
shielded by default, so a wide line's own edge hid the metal facing it whenever that metal was
wide as well. The check now runs unshielded and keeps each pair of edges once, since two wide
lines are then found from both sides. Test layouts of both cases fail as they should, and the
slice drawn by layout/arasnap_slice.py at 2221f70 still measures clean.

Model stopped on the schematic netlist
--------------------------------------

``signoff sim signoff/arasnap.toml model --corner tt_1p20V_27C --schematic`` stopped at once with
"subcircuit arasnap_bitcell is defined twice". The sign-off's schematic netlist holds each listed
cell's file, and the files that include others repeat those subcircuits word for word, while our
netlist reader refused any second definition. It now takes identical repeats as one definition
and still refuses two that differ. The block runs then ran on the schematic, apart from the
transistor read, whose probes use the extracted slice's flat names, so the model's figures still
need the extraction.

Pattern checker blind to Q during writes
----------------------------------------

The pattern checker looked at Q only in the checked reads, so Q7 swinging to the other rail for
3 ns in a write cycle passed, although Q must hold through writes. Every bit of Q must now stay
beyond 10 % of the rail it held at the clock edge through each write and idle cycle, and the
waveform must run through the idle cycle after the last read.

Unit layout: first DRC runs
---------------------------

The column-pair unit is drawn in rows of PCells with shared diffusion, the gates contacted on one
side of a row and the sources and drains on the other, an NMOS and a PMOS row sharing one band
of gate tracks. Its first DRC runs (``signoff run signoff/arasnap_unit.toml --only drc,lvs``) failed
in four ways that each needed a change in how the rows are drawn, while LVS matched from the
first complete drawing.

1. The gate contact's Metal1 came 0.175 um from the contact strips of devices under 0.3 um wide,
   whose strips reach the Activ edge (M1.b), and the Metal1 under a lone Via1 was under
   0.09 um2 (M1.d). The gate contacts now sit 0.38 um from the Activ, and the pads are larger.
2. The NMOS and PMOS rows of a shared band were offset by the difference between a 0.5 um
   substrate tie and a 1 um well tie, so the gate risers of the two rows met (M2.b) and two Via2
   overlapped (V2.a). The ties now close each row, so that the gates of an inverter pair line up
   and share one riser.
3. The well of a block with PMOS of 1.5 um left a notch under 1 um in the nBuLay of the well tie
   beside it (NBL.a). The block's well box now covers the tallest device.
4. The P+ implants of the data-line equaliser and the bitline equaliser beside it came 0.085 um
   apart (pSD.b). One implant box now covers both.

Unit layout: systematic offset from unequal wiring
--------------------------------------------------

The unit's own row holds the sense offset of the extracted unit with no mismatch within 0.5 mV
(benches/unit_offset.sp). The first unit that passed DRC and LVS, drawn for the earlier
double-tail amplifier, gave -1.96 mV at tt (``signoff sim signoff/arasnap_unit.toml unit_offset
--corner tt_1p20V_27C``) against 0.0015 mV on its schematic. Summing the extracted capacitors by
net showed OB coupled 7.6 fF to SAEB, whose strap ran 0.41 um from OB's over 30 um, where OA had
none, and DL and DLB coupled 2.2 and 2.1 fF to the bitlines beside them. The first fixes moved
SAEB away, put VDD between the data lines and the bitlines and VSS beside the latch node straps,
and mirrored the data-line precharge about the unit's centre.

Three later findings changed the approach.

1. The bench first stopped at 6 ns, as the slice's offset bench does. On the extracted unit the
   latch then took up to 3.2 ns from SAE to Q at ss, 1.08 V, -40 C, so the decision near the
   balance point was read before it was made: the same layout gave 2.49 mV at tt with 6 ns and
   -2.20 mV with 10 ns. The bench now runs to 10 ns.
2. The matched devices were ABBA on shared strips, which gives A two drain strips and B one.
   They are now AB AB, each AB two fingers on a shared source, or single fingers with B turned
   round where the sources differ, so that every matched row is its own mirror image with the
   pair's nets exchanged.
3. Capacitors of 1 fF added to one node at a time in a copy of the extracted deck gave about
   3 mV/fF on DL, DLB, DN and DP and 1.9 mV/fF on OA and OB at tt. In another copy, equalising
   every coupling of the three pairs took 2.40 mV to 0.10 mV, while balancing only each net's
   total capacitance made it 2.81 mV. The offset came from unequal coupling to nets that switch,
   not from the total load, so each pair of tracks now lies on adjacent levels with the same
   neighbours, and the level that is farther from its row alternates between bands, so that
   neither net of a pair gets the longer risers throughout.

The frozen amplifier, with its PMOS second-stage inputs, was first drawn with its select logic
at the bottom of the unit, 45 um of wire from the legs. Its search did not bracket the offset
within 100 mV at tt. LSEL1, charged through the small NOR pull-up of the local select, stood at
0.62 V when SAE rose 0.95 ns after the global select, so the leg was barely open and the data
lines still sat 0.24 V above VDD from the precharge release. With the logic moved next to the
legs, LSEL1 reached 0.87 V and the offset read -49.7 mV. With the leg selected at the reset
release it read -7.38 mV, and at ss, -40 C LSEL1 still reached only 0.91 V of 1.08 V. The bench
now selects the leg from the supply ramp, because the global select is static through a read.

The latch PMOS band was then ordered SA, OA, OB, SB, which gave -0.33 mV at tt but -0.87 mV at
ff, 1.32 V, 85 C. Equalising the couplings group by group in copies of that deck showed the
latch nodes and the second stage's sources SA and SB to dominate. The latch PMOS band cannot
give OA and OB the same riser length beside their sources, so OB couples 0.48 fF more to SB than
OA to SA, and SB meets a VDD track in both of its bands. Moving SA beside VDD instead swung the
offset to 7.0 mV at tt and 8.4 mV at ff, about 9 and 12 mV for each femtofarad between SA and
SB. SA's track beside the PMOS inputs now runs 0.22 um past its strap (SA_TRIM in
layout/arasnap_unit.py), a length that trials of 1 um and 0.25 um bracketed.

``signoff run signoff/arasnap_unit.toml -j 2`` then ended SIGNOFF PASS, with DRC, LVS and
extraction clean on the unit and on the tile of eight, the planted latch dummy caught by LVS,
and these offsets of the extracted unit:

=====================  ====
Corner                 Offset (mV)
=====================  ===========
tt, 1.20 V, 27 C       -0.020
ss, 1.08 V, -40 C      0.127
ff, 1.32 V, 85 C       -0.481
sf, 1.08 V, -40 C      0.047
fs, 1.08 V, 85 C       0.468
=====================  ===========

The schematic gives -0.17 mV at tt, -0.03 mV at ss and -0.30 mV at ff on the same bench, so
the margin left at ff and fs is a few hundredths of a millivolt, and any change near SA, SB, OA
or OB needs this row run again at every corner.

Charge tolerance of the pattern run
-----------------------------------

The pattern bench ran at a charge tolerance of 1e-15 C since the first drawn slice, which cost
about 1.7 times the CPU time. With the column-pair unit in the macro we tried ngspice's default
again. The first try, on the schematic with the unit's first interlock (a NOR3 of SAEB and both
local selects, three PMOS in series), stopped at tt, 1.2 V, 27 C with "timestep too small" at
442 ns, 2 ns after a clock edge, on the node clk (``signoff sim signoff/arasnap.toml pattern
--corner tt_1p20V_27C --schematic`` on a copy of the bench without the option). ngspice names the
first node in its own order that failed to converge, so clk says little. Copies of that deck cut
to 450 ns then ran through with any one small change: the NOR3 replaced by an inverter, its stack
reordered, 1 fF on each of its two inner nodes, or trapezoidal integration. A 5 fF pin capacitance
on every input moved the failure to the first clock edge. The failure follows small changes of
the step sequence rather than one node, much as the earlier entries on timestep failures found.

The NOR3 has gone with the amplifier's redesign. With the drawn slice and every unit from its
extraction, the same bench without the option ran through at tt, 1.2 V, 27 C (0 errors, 8,485
time points against 15,456 on the schematic with the option) and at ff, 1.32 V, -40 C, so the
bench is back at the default. The CI run is the check on the other twelve points.

Sense enable late with every unit's wire on SAE
-----------------------------------------------

Once every bit's unit ran from its extraction, SAE carried eight units' wire and gates and came
about 0.1 ns later against the wordline. The read bench (``signoff sim signoff/arasnap.toml read``,
all twelve points) then gave 241 to 335 mV at DL at 1.08 V and 369 mV at ff, 1.32 V, -40 C,
close to the 400 mV ceiling of our own row. The replica's MOS load on D3 went from 1.5 x 0.5 um
to 0.6 x 0.5 um (201 and 314 mV at sf, 1.08 V, -40 C and ff, 1.32 V, -40 C) and then to the
minimum, 0.3 x 0.13 um (175 and 274 mV).

Interlock that held at mid-rail without its logic
-------------------------------------------------

The read bench first timed the selected leg's close at the VDD/2 crossings of its two gates.
A copy with the tail-enable NAND fed from SAE alone, so no interlock, still gave 29 to 62 ps
from that close to the first tail at all twelve read points, because SAED and LSELB are both two
gates after SAE. A leg with its PMOS gate at VDD/2 still conducts, so the bench now counts the
leg as off once its NMOS gate is below 10 % of VDD and its PMOS gate above 90 %. On that measure
the macro gave 66 ps at ff, 1.32 V, -40 C and 175 ps at ss, 1.08 V, 85 C, and the copy without
the interlock -7 and -16 ps. The planted fault interlock_removed is that copy.

Sense amplifier too slow and too heavy for the column-pair unit
---------------------------------------------------------------

The amplifier sized for offset on the drawn slice took 2.12 ns from SAE to Q at ss, 1.08 V,
85 C and 0.45 to 0.5 pC a read. The unit drawn at the pair pitch carries about 6 fF on each
internal net and 15 fF on SAE, so we judged every attempt on a scratch read deck with that wire
on the amplifier's schematic: the slice's schematic with the other seven units on SAE, SEL and
PCH_N, the timing block's SAE inverter driving all eight, 150 mV on the data lines, a read of 1
and a read of 0, and the amplifier's supply on a 0 V source of its own. On that deck the old
amplifier gave 2.46 ns (Q rising) and 2.41 ns (Q falling) at ss, 1.08 V, 85 C and 442 fC a read
there.

Offsets were first estimated without mismatch: a 10 mV source in series with the gate of one
device of a pair, the offset bench's bisection run on the same wired schematic, and the shift
of the offset taken as that pair's gain. Combined with the kit's threshold coefficients (3.9
and 2.2 mV um) this gives a threshold-only sigma. Samples of the offset bench then decided.

1. The leg selects were made in one gate from SAE (LSEL = NOR(SAE, SELN), with SELN a static
   local inverter of SEL), the tail enable became a NAND of SAE, LSELB0 and LSELB1 followed by
   an inverter, the second tail was switched from an inverter after SAED so that TOP could not
   rise before the first tail, and the latch and release devices went to 0.2 um. That reached
   1.11 and 1.20 ns and 300 fC at tt, 1.2 V, but a scratch copy of the offset bench with the
   same wire gave 21.4 mV sigma over 10 samples at tt. The latch was armed only after DN and DP
   had fallen most of the way, so its own mismatch decided. With a first tail of 2 um, reads of
   150 mV came out wrong. Dropped.
2. The second tail was moved to SAEDN, one gate ahead of the first tail, the first tail set to
   0.5 to 0.7 um and the latch to 0.3 um. This was 1.20 to 1.38 ns and 290 to 316 fC at tt, and
   the estimate gave 7.7 to 8.2 mV at tt and 10.8 to 11.1 mV at ff, 1.32 V, 85 C. The latch
   PMOS had a gain of 0.64 at tt and 1.1 to 1.8 at ff, the largest after the input pair,
   because the current that the second tail switches on competes directly with the release
   devices. At ff no resizing helped: a weaker first tail gave 12.5 mV, a stronger one 11.1 to
   12.9 mV, release devices of 1.2 um with 2 um latch PMOS 10.8 mV, release devices of 3 um
   11.2 mV, a 1.5 um second tail 11.9 mV, latch PMOS of 2 over 0.5 um 10.6 mV at 1.40 ns, and
   a cascode on each input drain 13.1 mV. Dropped.
3. The second tail was removed. Each half of the latch is fed from VDD through a PMOS whose
   gate is DN or DP, so while DN and DP are high there is no current path, and as DN falls its
   PMOS turns on while its release device turns off. At ff the release gain fell from 0.89 to
   0.09 and the latch PMOS gain from 1.11 to 0.42, and the estimate gave 7.74 mV at ff and 7.42
   mV at tt. On the scratch deck it gave 1.13 ns (Q rising) and 1.17 ns (Q falling) at ss,
   1.08 V, 85 C and 282 fC a read at tt. This is the amplifier in cells/arasnap_senseamp.sp.

Over 30 samples on the schematic (``signoff sim signoff/arasnap.toml offset --corner
tt_1p20V_27C --schematic --samples 30``) it gave 9.20 mV at tt, within the 12 mV limit but
above the plan's 8 mV. The estimate had missed the kit's width and length mismatch, which is a
fixed 4 nm and 2 nm a device whatever its area, so larger devices do not shrink it. Resizing on
the same ten seeds of a scratch copy of the bench: an input pair of 4.8 over 0.24 um gave 6.36
against 7.15 mV for the same ten samples (11 ps slower, 7 fC more); the PMOS inputs at 0.25 um
with the latch at 0.3 um gave 7.87 mV and were 180 ps slower. Neither was kept.

At ff, 1.32 V, 85 C the same bench (``--corner ff_1p32V_85C --schematic --samples 30``) gave
11.17 mV, within the limit but above the plan's 10 mV. Both figures are on the schematic
without wire, and the unit's extraction still has to be run.

The scratch read deck gave these figures for the amplifier as it stands. The interlock column is
the time from the selected leg's close (the later of LSELB crossing VDD/2 upward and LSEL
downward) to SAED crossing VDD/2. Reading the same value twice moved Q by at most 25 mV, Q was
below 11 uV after reset and held its value through the idle cycles between reads. Writes were
not run.

=================  ===============  ================  =========  =============
Corner             SAE to Q rising  SAE to Q falling  Interlock  Charge a read
=================  ===============  ================  =========  =============
tt, 1.20 V, 27 C   0.70 ns          0.72 ns           105 ps     282 fC
ss, 1.08 V, -40 C  1.13 ns          1.17 ns           169 ps     248 fC
ss, 1.08 V, 85 C   1.13 ns          1.17 ns           169 ps     252 fC
ff, 1.32 V, 85 C   0.48 ns          0.49 ns           74 ps      323 fC
ff, 1.32 V, -40 C  0.45 ns          0.47 ns           70 ps      307 fC
sf, 1.08 V, -40 C  0.88 ns          0.92 ns           134 ps     248 fC
fs, 1.08 V, 85 C   0.90 ns          0.92 ns           137 ps     258 fC
=================  ===============  ================  =========  =============

The old amplifier on the same deck took 497 fC a read at tt. SAE now drives 5.4 um of gate in
each unit against 5.0 um before, and each global select 0.6 um against 1.2 um.

Reads after a change of column gave the other column's data
-----------------------------------------------------------

With every unit from its extraction, the pattern bench gave 50 errors at each of the four points
run (``signoff sim signoff/arasnap.toml pattern`` at tt, 0.9 V, 27 C; ss, 1.08 V, -40 C and
85 C; ff, 1.32 V, -40 C), the same 50 each time: every bit of every read of row 15 (addresses
30 and 31 after 29, 31 and 30), plus bit 7 of the read of address 1 that follows, whose Q had
already moved. Each of those reads changes column. A copy of the deck cut to 470 ns with the
selects, the data lines and the cells of row 15 saved showed the global select SEL0 rising over
1 ns at ss, 1.08 V, 85 C, and the unit's local select LSEL0 reaching only 0.3 V before SAE, so
DL followed the column of the previous access. Two causes:

- The global selects carry 3.9 fF a unit, 2.8 fF of it to the other select, which switches the
  other way; the timing block's NOR with 1.2 um series PMOS drove about 55 fF.
- LSEL0 couples 10 fF to LSEL1 and 4.9 fF to LSELB0 in the unit, both switching against it,
  and its NOR pull-up was 0.4 and 0.3 um in series.

The read bench reads cell (15, 15) with the leg already selected by the write before it, and the
scratch deck of the amplifier's redesign read one column, so neither had changed column.

Trials on copies of the extracted deck, with device widths edited there: stronger global selects
alone still failed at ff, 1.32 V, -40 C and at ss, 1.08 V, 85 C, since LSEL0 stayed below 0.5 V;
stronger global selects with a wider local NOR read correctly at ff, -40 C. The timing block's
select NOR went to 4 um PMOS and 1 um NMOS, with CA_N and ACC_N widened to drive it; the unit's
NOR PMOS went to 1.5 um, its SELN pull-down to 0.8 um, the SELN inverters to 0.6 and 0.5 um and
the LSELB pull-downs to 1 um. The unit grew by 0.5 um in height. On the rebuilt extraction, at
ff, 1.32 V, -40 C both legs are open as the wordline rises, and the data lines split by about 220
and 240 mV at SAE in the two reads that change column, against 274 mV in the read bench. The
pattern bench then gave 0 errors at tt, 1.2 V, 27 C (access 2.158 ns) and at ff, 1.32 V, -40 C
(access 1.400 ns).

The wider pull-up moved the unit's systematic offset to -0.514 mV at ff, 1.32 V, 85 C. SA_TRIM
went from 0.22 to 0.25 um, which gave -0.462 mV there and 0.481 mV at fs, 1.08 V, 85 C
(``signoff sim signoff/arasnap_unit.toml unit_offset`` at each).

Latches left at the balance point stopped the pattern run
-----------------------------------------------------------

At ss, 1.08 V, 85 C the pattern bench at ngspice's default charge tolerance then stopped at
604 ns with "Timestep too small" (ngspice names the node clk). A copy with every node saved up
to the stop showed the latches of bits 0 to 6 at OA = OB = 0.5 V for about a nanosecond and
leaving it at the stop, with DL and DLB 1 to 5 mV apart. The read was of address 15, row 7:
columns 0 to 14 hold a real cell in row 15 only, so a read of any other row gave bits 0 to 6 no
differential, and seven identical latches resolved from noise together. Raising ngspice's
iteration limit (itl4 = 40) stopped at the same time point. Whether the charge tolerance of
1e-15 C had carried earlier runs through such stalls was not checked.

Each of columns 0 to 14 now carries one stand-in cell storing 1 on the other rows, whose
wordline WLR is the OR of wordlines 0 to 14 (cells/arasnap_rows_any.sp, a simulation stand-in
that the drawn macro does not have), and the bitline load lost one of its 15 copies on BLB so
the leakage is counted once. Every read now gives every bit a differential.

Offset of the extracted slice above the limit
---------------------------------------------

The offset bench on the extracted slice had not been run with the redesigned amplifier. At the
commit before the select fix above, 6 of 30 samples at tt, 1.2 V, 27 C did not bracket within
100 mV and the rest spread from -92 to 47 mV, because the leg was barely open when SAE rose. With
the wider selects the same run (``signoff sim signoff/arasnap.toml offset --corner tt_1p20V_27C
--samples 30``) gave 13.75 mV sigma, over the 12 mV limit. Trials on the schematic, each with the
same 30 samples (``--schematic``):

========================================  ===========
Change                                    Sigma (mV)
========================================  ===========
none                                      9.22
latch NMOS 1.6 um                         9.47
release devices 2.4 um                    7.80
latch NMOS 1.6 um, release 2.4 um         7.95
release devices 3.6 um                    7.20
========================================  ===========

The release devices XNRA and XNRB went from 1.2 to 2.4 um, the least change that moved the
figure, since they load DN and DP and add charge a read. On the rebuilt extraction the same run
gave 7.92 mV at tt.

Unit offset after the wider release devices
-------------------------------------------

With the release devices at 2.4 um the unit's own row (``signoff run signoff/arasnap_unit.toml
-j 2``) gave these offsets with no mismatch, against -0.05 to 0.48 mV with 1.2 um and SA_TRIM at
0.25 um:

=====================  ===========
Corner                 Offset (mV)
=====================  ===========
tt, 1.20 V, 27 C       -0.737
ss, 1.08 V, -40 C      -0.072
ff, 1.32 V, 85 C       -1.869
sf, 1.08 V, -40 C      -0.182
fs, 1.08 V, 85 C       -0.548
=====================  ===========

The release row is twice as tall, so the risers to its farther track (OB) grew. In copies of the
extracted deck at each corner, 0.5 fF from OA to ground moved the offset by 3.3 to 6.4 mV and the
same on OB by -3.3 to -6.4 mV, in the ratio 1 : 1.1 : 1.2 : 0.7 : 0.6 over tt, ff, fs, ss and sf,
while the error above runs 1 : 2.5 : 0.7 : 0.1 : 0.2. The best single capacitor on OA (about
0.09 fF) would leave 0.8 mV at ff.

In a scratch copy the release pair was then drawn at the old height as two chains of four 0.6 um
fingers with VSS at both ends (B B A A and A A B B, each drain shared by two fingers). The row
then left no room for its substrate tie on the left, so the tie went to the right end. DRC, LVS
and extraction were clean, but the offset with no mismatch went to -6.4 to -12.8 mV over the five
corners, so this was dropped. The row stays in signoff/pending.

Default charge tolerance given up again
---------------------------------------

With the stand-in cells the CI run of 391324a (``.ci/run`` on a clean clone) stopped the pattern
run at ss, 1.08 V, -40 C with "Timestep too small" at 37.5 ns, during the supply ramp, where a
copy with every node saved showed every node following VDD smoothly. The failure moves with any
small change of the netlist, as the earlier entries found, so the bench is back at a charge
tolerance of 1e-15 C, at about 1.7 times the CPU time.

Read power over the limit with working column changes
-----------------------------------------------------

The same CI run gave 0.3099 mW for read_power at tt, 1.2 V, 27 C, against the 0.3 mW limit. The
power bench reads addresses 30 and 31 in turn, so every read changes column. A copy of its deck
with each block on its own supply source put 168.5 uA in the seven units, 49.6 uA in the timing
block, 24.0 uA in the slice and 13.6 uA in the control logic. With the units' supplies split
further, their selects (SELN inverters, local NOR and LSELB inverters) drew 61.0 uA, the
amplifiers 80.5 uA, the precharge 12.6 uA and the output latches 14.3 uA. The old select sizes
gave 145.1 uA in the units, because their reads after a change of column never opened the leg.

1. The SAE-gated PMOS of the local NOR at 0.6 um in place of 1.5 um, in the same copy:
   0.3046 mW. It fights the NMOS pull-down while SAE rises.
2. Stronger SAE and PCH_N drivers in the timing block, for sharper edges: 0.3156 and 0.3171 mW,
   since the differential grew. Dropped.
3. The release devices back at 1.2 um: 0.3053 mW, but the offset limit is then missed. Dropped.
4. In the layout, LSEL1's strap moved next to DB and LSELB1's next to LSEL0, which cut the
   coupling between the two local selects from 10.0 to 3.1 fF: 0.3034 mW (``signoff sim
   signoff/arasnap.toml power`` on a rebuilt copy). With 1 as well, 0.3010 mW; with the LSELB
   pull-downs at 0.6 um, 0.2992 mW; and with the SELN inverters back at 0.3 um, 0.2972 mW.
5. The last of these went into a CI run, which gave 13 errors at four of the ten points at
   1.08 V (ff, sf, ss and tt at -40 C, reads of address 31 after 30), and the copy at 0.2992 mW
   gave 13 errors at ss and tt, 1.08 V, -40 C: leg 1 opened too late, since SEL1 comes one
   inverter after SEL0. A longer delay line (the NMOS of its first stage at 2.8 um in place of
   2 um), to start the wordline later, gave 0.3040 mW from the slower edge into its second
   stage. Dropped.

The amplifier keeps the select sizes of attempt 4 with the strap change alone (0.3034 mW), and
read_power stays in signoff/pending. The selects draw most of the increase, and the next step
is to give the two legs' selects equal paths from the address register, so that neither has to
be oversized for the later one.

Planted early sense enable no longer caught
-------------------------------------------

The planted fault early_sae (SAE gated by the replica wordline in place of the replica's
discharged tap) gave 233.6 and 236.8 mV at ff, 1.32 V, -40 and 85 C in the CI run of 391324a,
against 296.1 and 294.1 mV without it, so sense_differential_high_supply (120 to 400 mV) still
passed. With the replica's load on D3 at minimum size the discharged tap comes only about 40 ps
after the replica wordline there (wl_to_sae_ns 0.167 against 0.204). The fault stays in as a
listed miss in signoff/pending.

New leg open after the wordline on a change of column
-----------------------------------------------------

The read bench now writes address 31 and then reads address 30 and address 31, so both reads
change column, and it prints the time by which the new leg is open (its NMOS gate above 90 % of
VDD and its PMOS gate below 10 %) before WL15 crosses VDD/2. On cd0a850 it gave -65 ps for leg
0 at tt, 1.08 V, -40 C, and leg 1 never opened: LSEL1 peaked at 0.877 V before SAE closed it
again (``signoff sim signoff/arasnap.toml read --corner tt_1p20V_27C --at temp=-40`` on an
uncommitted copy). Both reads still gave the right data, 212 mV at SAE against 227 mV without a
change of column, so the pattern bench only shows such a leg once it is later still.

In the timing block each select first became a NAND3 of ACC, the hold and CA (or CA_N) into
an inverter with an 8 um PMOS, in place of the NOR with two 4 um PMOS in series. On copies of
that read deck with the timing block swapped, this took CA to SELN1 from 442 to 238 ps and gave
-13 and -28 ps (legs 0 and 1) at tt, 1.08 V, -40 C, -43 ps at ss, 1.08 V, -40 C, -46 ps at ff,
1.32 V, -40 C and -91 ps at fs, 1.08 V, -40 C, but +31 ps at sf, 1.08 V, -40 C. ACC and the
hold then went into one enable ahead of a NAND2, with a 10 um PMOS in the inverter: -63 ps at
fs, 1.08 V, -40 C.
The delay line's tap is set by an NMOS while the unit's local select opens through two PMOS in
series, so the wordline comes early wherever the PMOS is slow against the NMOS. The rest of the
time is the unit's own, from SELN to LSEL at 90 %, about 0.5 ns, which this change leaves as
drawn. The tap's restoring PMOS (XPD2) went from 0.13 to 0.25 um long, so the wordline's rising
edge waits on a PMOS as well: +60 ps at fs, 1.08 V, -40 C and +65 ps at ff, 1.32 V, -40 C, with
282 and 295 mV at SAE there (the same copies, before the PCH_N driver grew). A length of 0.4 um gave +197 ps at fs, 1.08 V, -40 C and 0.28 ns
more access time, more than was needed.

With the PCH_N driver at 10 um as well, the read bench at 8ad909f (``signoff sim
signoff/arasnap.toml read`` at each corner, the twelve points and tt at 1.2 V) gave the new leg
open 81 ps before WL15 at ff, 1.32 V, -40 C, 83 ps at fs, 1.08 V, -40 C and 146 ps at ff,
1.08 V, -40 C, the three lowest, with 208 to 307 mV at SAE and the slowest access 3.69 ns (ss,
1.08 V, 85 C). The power bench gave 0.2764 mW at tt, 1.2 V, 27 C, and 0.3084 mW with the hold
removed (the planted fault select_hold_removed, run by hand on a patched copy). The pattern bench
gave 0 errors at ss, 1.08 V, -40 C (access 3.44 ns) and at ff at 1.08 V, -40 C, at 1.32 V,
-40 C and at 1.32 V, 85 C (``signoff sim signoff/arasnap.toml pattern`` at those points).

Sense enable set by its gates, not by the replica
-------------------------------------------------

The read bench now prints the replica's own delays: the replica wordline RWL against WL15
(wl_to_rwl_ps), RWL to the discharged tap TAPS (rwl_to_tap_ps) and TAPS to SAE (tap_to_sae_ps).
On cd0a850 with these measures added, at ff, 1.32 V, -40 C, RWL crossed VDD/2 99 ps before WL15 and TAPS followed it by
52 ps, but the SAE gate and its 3 um driver took 251 ps from TAPS to SAE (560 ps at ss, 1.08 V,
-40 C), with about 220 fF on SAE against the 45 fF that the driver was sized for (``signoff sim
signoff/arasnap.toml read`` at each corner). The gates, not the replica, set SAE, so early_sae,
which skips only the replica, moved it by little.

The attempts below ran on scratch copies of the read deck with the trial timing block, at ff,
1.32 V, -40 C with and without the fault, unless another point is named.

1. D3 became a replica bitline: the two read stacks with 14 access devices that stay off and a
   bitline's 10.4 fF wire estimate. With the SAE stack at 2 um and its driver at 8 and 4 um the
   differential was 245.1 mV and 58.8 mV with the fault.
2. The replica row as 32 access gates, the stack at 3 um and the driver at 12 and 6 um gave
   208.2 mV and 24.8 mV with the fault, but only 157.6 mV at sf, 1.08 V, 85 C.
3. A 1 x 0.5 um MOS load on D3 gave 194.1 to 260.1 mV over the twelve read points (``signoff
   sim signoff/arasnap.toml read`` at b0066b8), and the patched copy gave 24.8 and 28.3 mV at
   ff, 1.32 V. Read power went from 0.3034 to 0.3192 mW (``signoff sim signoff/arasnap.toml
   power`` at tt). A copy of the power deck with the timing block, the units and the row
   decoder on their own supply sources put 6.3 uW of the increase in the timing block and 8.4 uW
   in the units. The old replica with only the 12 um driver drew 7.0 uW more in the units as
   well, so the sharper SAE edges cost power in the units.
4. The driver at 12 and 2 um gave 0.3156 mW, and at 6 and 2 um over a 2 um stack 0.3123 mW,
   with 64.0 mV under the fault and 304.3 mV without.

The timing block keeps attempt 4. At fd761ef the twelve read points give 220.1 to 304.3 mV
against 187.9 to 295.5 mV before, read access at ss, 1.08 V, 85 C is 3.33 ns against 3.45 ns,
and read_power is 0.3123 mW. The patched copy gives 64.0 and 68.7 mV at ff, 1.32 V, -40 and
85 C, so early_sae is caught on sense_differential_high_supply again.

Run times from ngspice that were wall-clock times
-------------------------------------------------

To give every bench run its CPU time, we first took ngspice's own accounting in the .control
block. The ngspice 45 on this machine is built with OpenMP, and there ``rusage cputime`` prints
nothing, while ``rusage totalcputime`` and the "Total analysis time" of ``rusage time`` are
wall-clock times. Two copies of a small RC deck, run together on one core, each reported 8.2 s
of analysis time against 4.1 s of user and system time from the shell's ``time``. Every deck
that CI runs now ends its .control block with ``shell python3 $ROOT/arasnap/cpu_time.py``, which
prints the user and system time that the kernel counts for the ngspice process above it, and the
command benches (rnm, wm, model, logic, flow) print their own and their children's time.

The line carries no equals sign, because the sign-off reads every ``name = value`` line of a run
as a figure. In a copy of the leakage deck (``signoff sim signoff/arasnap.toml leakage --corner
ff_1p32V_85C``), an echoed ``ngspice_cpu_s = 2.5`` came out as a figure, and ngspice's own
``Total analysis time (seconds) = ...`` and a ``name: value`` line did not.

Pattern run at the default charge tolerance from a defined start
----------------------------------------------------------------

The pattern deck now starts at full supply with RST_N low, and ``.ic`` lines in the deck set all
31 real cells (column 15 in the slice's flat extraction, and row 15 of columns 0 to 14) to full
rail, each opposite to its first write. The operating point then holds them there, so no cell
comes up at VDD/2. The other storage nodes are set by the circuit itself while RST_N is low: the
release devices hold each latch's OA and OB low while SAE is low, and RST_N clears the output
latches and the control registers. The checker still requires Q at 0 before the first edge and
before the first read. The start-up went from an 80 ns supply ramp and reset to 20 ns, and the
bench is back at ngspice's default charge tolerance.

The first run of all five corners (``signoff sim signoff/arasnap.toml pattern --corner`` with all
five, ``-j 3``, commit 89439c4, inputs changing on the falling edge of CLK) gave 0 errors at tt,
1.2 V, 27 C, at tt, 1.08 V, -40 C, at ss, 1.08 V, -40 C, at sf, 1.08 V, -40 C, at fs, 1.08 V,
85 C and at ff, 1.32 V, 85 C. At ss, 1.08 V, 85 C it stopped with "timestep too small" at
350.40 ns (ngspice names the node clk), 0.3 ns after CLK fell at the end of the last
checkerboard write, on the same edge as every input. The step had been 73 ps and collapsed at
once. The same deck with a 2 ns step ceiling stopped at the same time point. Copies at that
point with the inputs changing 5 ns before the rising edge, or 0.5 ns after CLK falls, both ran
through, the second with 0 errors and an access of 3.5101 ns. The bench now changes its inputs
0.5 ns after CLK falls (ab62ba1), which gives 9.5 ns of set-up and 10.5 ns of hold, and the
power bench keeps its 5 ns of set-up.

All 14 points then ran with the deck of ab62ba1, each as ``signoff sim signoff/arasnap.toml
pattern --corner NAME --at vdd=V --at temp=T -j 1``, three at a time with other work on the
machine. The typical and ss, 1.08 V, 85 C points are the copies above, whose deck differs only
in the name of its stimulus file. Every point gave 0 errors, and the 14 runs took 157.3 CPU
minutes together, 11.2 a run.

=================  ======  ===========  ========
Point              Errors  Access       CPU
=================  ======  ===========  ========
tt, 1.20 V, 27 C   0       2.1639 ns    606.90 s
tt, 1.08 V, -40 C  0       2.6087 ns    679.33 s
tt, 1.08 V, 85 C   0       2.7923 ns    705.88 s
tt, 0.90 V, 27 C   0       4.2653 ns    704.17 s
ss, 1.08 V, -40 C  0       3.2872 ns    703.51 s
ss, 1.08 V, 85 C   0       3.5101 ns    645.55 s
ff, 1.32 V, -40 C  0       1.4062 ns    708.39 s
ff, 1.32 V, 85 C   0       1.6602 ns    709.76 s
ff, 1.08 V, -40 C  0       2.0586 ns    639.71 s
ff, 1.08 V, 85 C   0       2.2524 ns    700.78 s
sf, 1.08 V, -40 C  0       2.5871 ns    664.09 s
sf, 1.08 V, 85 C   0       2.7834 ns    691.26 s
fs, 1.08 V, -40 C  0       2.6347 ns    651.18 s
fs, 1.08 V, 85 C   0       2.8135 ns    629.82 s
=================  ======  ===========  ========

Pattern run's CPU time at the default charge tolerance
------------------------------------------------------

With the defined start, we tried the cuts that the CPU bar asks for on the typical deck
(``signoff sim signoff/arasnap.toml pattern --corner tt_1p20V_27C --at vdd=1.2 --at temp=27`` on
copies of the deck). Every run gave 0 errors and an access of 2.163 to 2.164 ns. CPU times are
the kernel's count for ngspice. The first three ran side by side with other work on the
machine, and the last ran later under a lighter load, so its time point count is the fairer
comparison.

=====================================================  ===========  ========
Deck                                                   Time points  CPU
=====================================================  ===========  ========
inputs 5 ns before the rising edge, 1 ns ceiling       8,191        829 s
the same with a 2 ns ceiling                           7,890        832 s
inputs on the falling edge of CLK, 2 ns ceiling        6,820        740 s
inputs 0.5 ns after CLK falls, 1 ns ceiling (ab62ba1)  7,751        607 s
=====================================================  ===========  ========

An input change of its own, 5 ns before the edge, cost about 13 time points a cycle (1,023 in
the nanosecond after it over the 76 cycles). On the falling edge of CLK it cost almost nothing,
but that stopped the run at ss, 1.08 V, 85 C (previous entry), and 0.5 ns after the edge it
costs about 7 a cycle. The 2 ns ceiling removed 4 % of the time points but no CPU time, so the
deck keeps 1 ns. The start-up at full supply takes about 57 time points before the first edge.

Offset bench with a coarser time step
-------------------------------------

Every step of the offset bench's bisection is a 6 ns transient with a 5 ps print step and no
step ceiling of its own, so ngspice holds its step at 5 ps throughout. A copy of the bench with
a 100 ps ceiling on each transient (``signoff sim`` of the offset bench at tt_1p20V_27C with
``--samples 3``, both ways, uncommitted copy of b859784) took 13 to 24 CPU seconds a sample
against 59 to 74 s, but moved the three offsets from -5.20, 14.82 and -8.28 mV to -5.30, 15.16
and -9.06 mV. The latch's decision near its balance point depends on the step, so the bench
keeps its 5 ps step. A ceiling between the two was not tried.

Model's offset search with a coarser step
-----------------------------------------

The model finds the latch's balance point with a ten-step search before it reads each device's
sensitivity, and every step ran with a 5 ps ceiling. The search only reads which way the latch
fell, so its steps now run with a 100 ps ceiling, while the runs that read OA minus OB keep 5 ps.
At tt_1p20V_27C (``signoff sim signoff/arasnap.toml model``, 6d38da0 against an uncommitted copy
with the change, run one after the other) the model took 279.07 against 343.35 CPU seconds, the
agreement stayed at 4.16535 %, and the offset sigma went from 7.89708 to 7.89483 mV.

Model's read deck without the project root
------------------------------------------

Once every deck printed its CPU time through ``shell python3 $ROOT/arasnap/cpu_time.py``, the
model bench stopped at tt, 1.2 V, 27 C with "ROOT: no such variable" (``signoff sim
signoff/arasnap.toml model --corner tt_1p20V_27C`` on the merged select hold and replica). The
sign-off fills in $ROOT for its own runs of a deck, but the model runs benches/read.sp itself.
The model now fills in the project's root in its copy of the deck, and gave 2.25 % at tt.

Default charge tolerance lost a third time
------------------------------------------

With the select hold, the replica bitline and the pattern bench's defined start together, the CI
run of 0bed284 (``.ci/run`` on a clean clone) gave 0 errors at 13 of the 14 pattern points at
ngspice's default charge tolerance, but stopped the run at tt, 1.08 V, -40 C with "timestep too
small" at 1251.56 ns (ngspice names the node clk). That is cycle 61, a read of column 15 in the
inverse phase, 1.56 ns after CLK fell and about 1 ns after the inputs changed, when the precharge
returns. Every cell of the run starts set from the bench, so this is not the balanced start of
the earlier stalls. The bench went back to a charge tolerance of 1e-15 C, which had carried every point of the
earlier CI runs, and keeps its defined start and its input timing. The CI run of fb52015 is the
check at all 14 points.

Two copies of fb52015 were then run at the failing point alone (``signoff sim
signoff/arasnap.toml pattern --corner tt_1p20V_27C --at vdd=1.08 --at temp=-40``, beside that CI
run). At the default tolerance with the inputs changing 2 ns after CLK falls in place of 0.5 ns
the run went through with 0 errors and an access of 2.686 ns in 830 CPU s, and at 3e-15 C with
the inputs as they are with 0 errors and 2.672 ns in 1,112 CPU s. Neither has been run at the
other 13 points, and the failure has moved with small changes before, so neither is taken yet.
