# Arasnap

Arasnap is a 256-bit single-port synchronous SRAM macro for IHP SG13G2, built from sg13_lv devices
for the register and scratchpad memories of a small accelerator. It holds 32 words of 8 bits in a
16 by 16 array of 6T cells, with a 2:1 column mux in front of 8 latch-type sense amplifiers. An
access starts at the rising clock edge, a read puts the word on Q, and a write stores D in the
same cycle. It runs at 50 MHz from one supply of 1.08 to 1.32 V between -40 and 85 C, with no trim.

The cell margins are measured with Seevinck's rotated-coordinate method and held against the sense
amplifier's offset over corners and mismatch.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the macro for its users: ports,
operating conditions, read timing, the results with the run that made each, and the plots.

```
 CLK RST_N CE WE A[4:0] D[7:0]
  |    |    |   |    |     |
  |  +-v----v---v----v-----v--+  RA[3:0]  +--------+ WL[15:0] +----------------------+
  |  | arasnap_ctrl           |---------->| rowdec |--------->| 16 x 16 6T array     |
  |  | (kit cells, registers) |           +--------+          | row 15 and column 15 |
  |  +------------------------+              ^ WLEN           | real, the rest loads |
  |    |     | RD WR CA WD[7:0]              |                +----------------------+
  +----|---->+------------------------+------+                  | BL/BLB x16
       |     | timing: delay line and | PCH_N, SEL, WEN, SAE    | precharge x16
       |     | phase gates            |-----------------------> | mux legs x16
       |     +------------------------+                         | write driver x8
       +------ RST_N ------------------------------------------> | sense amp x8 --> Q[7:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | every access starts at its rising edge; held low in standby |
| RST_N | input | asynchronous, active low; clears the control registers and the output latches |
| CE | input | memory enable, sampled at the rising edge |
| WE | input | 1 writes, 0 reads, sampled at the rising edge |
| A[4:0] | input | word address; A[4:1] selects the row and A[0] the column of each pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read; 0 after reset |
| VDD, VSS | supply | 1.08 to 1.32 V |

Bit b of a word lives in column 2b + A[0]. Cell (15, 15) is the critical cell, at the far end of
both its bitlines and its wordline.

## Results

The figures below are simulated on transistors in ngspice with the kit's corner models. Each bit's
column periphery is one drawn column-pair unit (precharge and mux leg of both columns, write
driver, sense amplifier, output latch and Q driver), and in the macro as simulated every bit runs
from the unit's extraction: bits 0 to 6 as the unit itself and bit 7 inside the drawn slice,
which is column 15's 16 cells over the unit. Column 14's cells are not drawn. Its row-15 cell and
the other columns' cells are schematics, so the slice's extraction holds no coupling from the
neighbouring column. Rows marked extracted reach the drawn unit and slice through the macro
netlist; those marked schematic use the hand-written netlists, and those marked model come from
the error budget. The table is from two CI runs of `.ci/run` on clean clones with an empty HOME
(`signoff run` on signoff/arasnap.toml, signoff/arasnap_slice.toml and signoff/arasnap_unit.toml).
The pattern rows come from the run of fb52015, whose pattern bench is at a charge tolerance of
1e-15 C, and every other row from the run of 0bed284, which differs from it only in that
tolerance. The run of 0bed284 ended SIGNOFF PASS for signoff/arasnap_slice.toml, SIGNOFF OPEN for
signoff/arasnap_unit.toml (its systematic offset, on the pending list) and SIGNOFF FAIL for
signoff/arasnap.toml, because one of its pattern runs stopped on a timestep at the default
tolerance (CPU time, below). The run of fb52015 had not ended when this was written, and its verdicts are not given here; its 13 gating pattern points had all given 0 errors. `signoff sim` prints "met on the schematic" for rows whose
decks reach the extracted cells through the macro netlist, so the column below says which
netlist each figure came from.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| pattern errors, typical | 0 bits | 0 | tt, 1.2 V, 27 C | extracted |
| pattern errors, 1.08 V | 0 bits | 0 | all five corners at -40 and 85 C | extracted |
| pattern errors, 1.32 V | 0 bits | 0 | ff at -40 and 85 C | extracted |
| read access, clock to Q | at most 5 ns | 3.64 ns | ss, 1.08 V, 85 C | extracted |
| read noise margin, mean minus 3 sigma (30 samples) | at least 50 mV | 142.3 mV | ff, 1.08 V, 85 C | schematic cell |
| write margin through the write path, smaller lobe | at least 200 mV | 325.7 mV | sf, 1.08 V, -40 C | extracted |
| sense offset sigma (30 samples) | at most 12 mV | 7.91 mV | tt, 1.2 V, 27 C | extracted |
| standby leakage a bit | at most 5 nA | 1.72 nA | ff, 1.32 V, 85 C | schematic cell |
| read power at 50 MHz | at most 0.3 mW | 0.2860 mW | tt, 1.2 V, 27 C | extracted |
| model against transistors, bitline differential at SAE | at most 15 % | 2.25 % | tt, 1.2 V, 27 C | model and extracted |
| logic bench failures | 0 | 0 | RTL and gate netlist, Icarus | |
| unknown outputs after reset | 0 | 0 | RTL and gate netlist, Icarus | |
| flow: route violations, setup and hold slack | 0, at least 0 ns | 0, 0.0244 ns, 0.0915 ns | slow and fast Liberty, 5 % derate | routed |
| pattern errors at 0.9 V (stretch) | 0 bits | run not finished when this was written | tt, 0.9 V, 27 C | extracted |
| data-line differential at SAE (our row) | 120 to 400 mV | 233.5 mV (highest 295.2 mV) | five corners at 1.08 V, -40 and 85 C | extracted |
| the same at 1.32 V (our row) | 120 to 400 mV | 306.2 to 311.2 mV | ff at -40 and 85 C | extracted |
| selected leg closed to the first tail (our row) | above 0 ps | 103 ps | ff, 1.08 V, 85 C | extracted |
| the same at 1.32 V (our row) | above 0 ps | 65 ps | ff at -40 and 85 C | extracted |
| new leg open before the wordline after a change of column (our row) | above 0 ps | 93 ps | fs, 1.08 V, -40 C | extracted |
| the same at 1.32 V (our row) | above 0 ps | 86 ps | ff, 1.32 V, -40 C | extracted |
| write margin at 1.32 V (our row) | at least 200 mV | 454.6 mV | ff, 1.32 V, 85 C | extracted |
| unit offset with no mismatch (our row) | within 0.5 mV | -1.76 mV, not met | ff, 1.32 V, 85 C | extracted unit |
| unit, tile of eight and slice: DRC, LVS, extraction | clean | 0 DRC errors, LVS match, every planted fault of the slice and unit caught | build/layout | drawn |

Every planted fault of signoff/arasnap.toml was caught in that run: early_sae gave 72.3 and
81.6 mV at ff, 1.32 V, -40 and 85 C, below the 120 mV of sense_differential_high_supply, and
select_hold_removed gave 0.3172 mW against the 0.3 mW of read_power.

### Read power

Each unit closes its selected leg locally when SAE rises, and the timing block holds both global
selects low from SAE until the next clock edge, so the leg does not reopen when SAE falls and a
read switches each select once. Without the hold a read that changed column switched the selects
three times, and read power was 0.3034 mW. The power bench reads addresses 30 and 31 in turn, so
every read changes column. The hold lets go about 0.2 ns after CLK rises, before the registered
CA has changed, which leaves the old column's select a glitch of about 0.1 V in the macro.

The charge a read of each block comes from the power bench with one supply source a block
(`make power-split`, tt, 1.2 V, 27 C, on 0bed284, whose circuits are those of the CI run). The
blocks add up to the 4.766 pC a read (0.2860 mW) of the power bench itself.

| Block | Charge a read |
|---|---|
| timing (delay line, replica, selects, PCH_N, WLEN, SAE and WEN drivers) | 1.142 pC |
| control logic | 0.273 pC |
| row decoder | 0.048 pC |
| slice (column 15 and bit 7's unit) | 0.411 pC |
| each of units 0 to 6 | 0.413 pC |
| total | 4.766 pC |

The eight units take 3.30 pC, 0.41 pC each against the plan's 0.30 pC (sa_charge in
signoff/pending). Their wire is shortened when the unit is redrawn at most 76 um tall. The
timing block's PCH_N driver is sized for the 390 fF of precharge gates and wire that it drives
across the units, and its SAE driver for about 220 fF.

### Sense timing

SAE fires from a replica. A wordline driven and loaded like a row (32 access gates) turns on two
copies of the cell's read stack on a replica bitline that carries a column's off access devices
and a bitline's wire, and the discharged bitline trips the tap that gates SAE. The replica's
discharge now sets a real share of the wordline-to-SAE delay, so SAE follows the cell's current.
The read bench (benches/read.sp) writes 1 into bit 7 of address 31, reads address 30 and then
address 31, so both reads change column, and takes its figures on the read of cell (15, 15)
against 15 cells holding the opposing data, with column 14's row-15 cell set so that BL14 falls
beside DL. The differential is taken at DL, the node that the sense amplifier sees, when SAE
crosses VDD/2. "Leg open" is the time by which the new leg is open (its NMOS gate above 90 % of
VDD and its PMOS gate below 10 %) before WL15 crosses VDD/2, the smaller of the two reads, and
"leg closed to tail" the time from the selected leg's close to the first tail's gate at VDD/2.
From the CI run:

| Corner | Supply | Temperature | dv at DL | dv at the bitlines | RWL to tap | WL to SAE | SAE to Q | leg closed to tail | leg open | read access |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 1.08 V | -40 C | 269.5 mV | 330.2 mV | 238 ps | 0.319 ns | 0.82 ns | 110 ps | 147 ps | 2.09 ns |
| ff | 1.08 V | 85 C | 258.5 mV | 320.7 mV | 237 ps | 0.329 ns | 0.83 ns | 103 ps | 400 ps | 2.35 ns |
| fs | 1.08 V | -40 C | 295.2 mV | 375.2 mV | 304 ps | 0.413 ns | 1.08 ns | 138 ps | 93 ps | 2.59 ns |
| fs | 1.08 V | 85 C | 291.8 mV | 374.0 mV | 301 ps | 0.428 ns | 1.08 ns | 129 ps | 353 ps | 2.88 ns |
| sf | 1.08 V | -40 C | 244.2 mV | 287.2 mV | 327 ps | 0.417 ns | 1.03 ns | 144 ps | 223 ps | 2.61 ns |
| sf | 1.08 V | 85 C | 233.5 mV | 279.7 mV | 315 ps | 0.418 ns | 1.03 ns | 134 ps | 510 ps | 2.89 ns |
| ss | 1.08 V | -40 C | 267.2 mV | 320.7 mV | 418 ps | 0.538 ns | 1.35 ns | 181 ps | 162 ps | 3.23 ns |
| ss | 1.08 V | 85 C | 263.5 mV | 321.1 mV | 407 ps | 0.547 ns | 1.35 ns | 171 ps | 462 ps | 3.56 ns |
| tt | 1.08 V | -40 C | 268.2 mV | 326.7 mV | 314 ps | 0.413 ns | 1.06 ns | 141 ps | 165 ps | 2.59 ns |
| tt | 1.08 V | 85 C | 261.2 mV | 323.2 mV | 306 ps | 0.419 ns | 1.06 ns | 132 ps | 431 ps | 2.87 ns |
| ff | 1.32 V | -40 C | 311.2 mV | 399.3 mV | 154 ps | 0.214 ns | 0.53 ns | 65 ps | 86 ps | 1.46 ns |
| ff | 1.32 V | 85 C | 306.2 mV | 391.0 mV | 167 ps | 0.237 ns | 0.58 ns | 66 ps | 293 ps | 1.76 ns |

The differential spreads from 233.5 to 311.2 mV over the twelve points (187.9 to 295.5 mV before
the replica bitline). SAE to Q is 1.35 ns at ss, 1.08 V, above the plan's 1.2 ns (sae_to_q in
signoff/pending). The read bench's access at ss, 1.08 V, 85 C is 3.56 ns after a change of
column, within the 5 ns limit but above the plan's 3.5 ns (access_budget in signoff/pending),
because the wordline tap's restoring PMOS was lengthened so that the wordline waits for the new
leg. The pattern run's access there is 3.64 ns.

### Sense offset

The sense offset row runs at the typical corner in CI (7.91 mV). Run by hand on the extracted
slice at 391324a, whose amplifier differs from today's only in the strap order of the local
selects (`signoff sim signoff/arasnap.toml offset --corner NAME --samples 30`), it gave:

| Corner | Offset sigma | Plan's budget |
|---|---|---|
| tt, 1.20 V, 27 C | 7.92 mV | 8 mV |
| ss, 1.08 V, -40 C | 7.03 mV | 8 mV |
| sf, 1.08 V, -40 C | 6.66 mV | 8 mV |
| fs, 1.08 V, 85 C | 9.12 mV | 8 mV |
| ff, 1.32 V, 85 C | 9.28 mV | 10 mV |

All are within the 12 mV limit. The figure at fs is above the plan's 8 mV (offset_budget_fs in
signoff/pending). The systematic part, the unit's offset with no mismatch, is the unit's own row
(benches/unit_offset.sp). It is -0.65 mV at tt, -1.76 mV at ff, 1.32 V, 85 C, -0.46 mV at fs,
-0.12 mV at sf and -0.01 mV at ss in the CI run, against the 0.5 mV that the row allows, since the
release devices went from 1.2 to 2.4 um to bring the offset sigma within the limit (13.75 mV
before). It stands in signoff/pending until the latch and release band is redrawn.

### Layout

The column-pair unit is drawn by layout/arasnap_unit.py from the kit's PCells: 10.48 x 92.45 um
(968.88 um2). Eight of them abut with no DRC error (layout/arasnap_unit_x8.py, 83.84 x 92.45 um).
The input pair is two common-centroid rows between dummies, the latch and release devices are
interleaved between dummies with each device's fingers facing one way, both data lines cross on
Metal4 at mirrored vias, and VSS tracks run beside the latch nodes' straps and the data lines.
The slice (layout/arasnap_slice.py, doc/slice_layout.png) is 10.48 x 131.96 um, with the
bitcells on a pitch of 5.24 x 2.16 um. Our own script measures LU.b and the wide-metal spacing
rules on the unit and the slice in `make check` (layout/rules.py; no violations).

### CPU time

Every bench run writes the CPU time of its own simulation to its log: decks call
arasnap/cpu_time.py at the end of their control block, which reads the kernel's count of user
and system time for the ngspice process, since this machine's ngspice reports wall-clock time in
its own rusage figures (the design failures, "Run times from ngspice that were wall-clock
times"), and the command benches print their own process's and children's time.
`python3 -m arasnap.run_minutes build/signoff/NAME` sums them a bench. The CI run of 0bed284 took
39.9 minutes of wall time and 251.3 CPU minutes (user and system time of .ci/run and everything
it started, on 8 cores), with its pattern bench at the default charge tolerance and one pattern
run stopped at 1.25 of its 1.53 us. Its benches:

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| arasnap | pattern | 14 | 149.2 |
| arasnap | offset | 30 | 28.6 |
| arasnap | model | 5 | 24.0 |
| arasnap | read | 12 | 20.2 |
| arasnap | rnm | 300 | 5.6 |
| arasnap | fault early_sae: read | 2 | 3.3 |
| arasnap | fault interlock_removed: read | 2 | 3.1 |
| arasnap | fault select_hold_removed: power | 1 | 1.9 |
| arasnap | power | 1 | 1.8 |
| arasnap | wm | 12 | 1.6 |
| arasnap | flow | 1 | 1.0 |
| arasnap | fault write_without_ce: logic | 1 | 0.0 |
| arasnap | logic | 1 | 0.0 |
| arasnap | leakage | 1 | 0.0 |
| arasnap_slice | fault narrow_write_stack: wm | 10 | 1.4 |
| arasnap_slice | wm | 10 | 1.3 |
| arasnap_unit | unit_offset | 5 | 4.8 |

At a charge tolerance of 1e-15 C the pattern runs of the CI run of fb52015 took 22.3 to 25.2 CPU minutes each (13 of its 14 runs had finished when this was written, every one with 0 errors, and the 0.9 V stretch point had not), about 2.2 times the runs at the default tolerance, so by arithmetic that run comes to about 430 CPU minutes in all.

The pattern runs set the total. The bench now starts at full supply with RST_N low and every
real cell set from the bench, opposite to its first write, so no cell comes up at VDD/2, and its
start takes 20 ns instead of 80. Its inputs change 0.5 ns after CLK falls, which costs fewer time
points than a change of their own 5 ns before the edge. At ngspice's default charge tolerance
the 14 points took 149.2 CPU minutes in the CI run of 0bed284, but one of them, tt, 1.08 V,
-40 C, stopped with "timestep too small" (the design failures, "Default charge tolerance lost a
third time"), so the bench is back at 1e-15 C (pattern_default_tolerance and pattern_cpu_time in
signoff/pending).

signoff/pending also lists the parts of the whole macro that are not drawn yet (the shorter unit,
the shrunk cell, the array, the row decoder, the timing and control blocks, their assembly, the
LEF and the macro's area), and the plan's budgets that are not met.

## Model

The error budget in arasnap/model.py predicts the bitline and data-line differentials at SAE for a
read of cell (15, 15), and the failure rate a bit. It is the bench model in signoff/arasnap.toml, and the
row model_agreement holds it to the transistors within 15 % at every corner. Every figure in this
section comes from the model (marked model), apart from the transistor read set beside it. One
run at one corner simulates these blocks through the sign-off's header and netlists, so the slice
is its extraction:

| Block run | Gives |
|---|---|
| DC sweeps of the bitcell over wordline and line voltage | the cell's current from its low and high sides; with the wordline low, the leakage of the 15 cells holding the opposing data |
| DC sweep of the selected mux leg over bitline and data-line voltage | the leg's current, and its resistance near VDD, where only its PMOS conducts |
| transient of the extracted slice with column 14 on its ports, each line falling 200 mV in turn | the capacitance matrix of BL, BLB, DL, DLB, BL14 and BLB14, devices and wire, and the leg's channel |
| transient of the same as PCH_N rises | the levels the lines start from, lifted above VDD by PCH_N's edge (191 mV at ss, 1.08 V, -40 C with the 10 um PCH_N driver) |
| transient of timing, row decoder, row 15's 16 cells and wire, and eight sense amplifiers on SAE | the far-end wordline of row 15, and t_dev from its VDD/2 crossing to SAE's |
| the read bench's deck (benches/read.sp) on the same blocks | the transistor differential at DL and DLB |

The network has a bitline and a data line on each side of the pair, joined by the leg, and
column 14's bitlines, whose read couples onto DL through the drawn wire and the off leg. It
integrates C dV/dt = I(V_WL(t), V) from the moment the wordline leaves ground until SAE, with C
the capacitance matrix and the cells' currents following the simulated wordline. For example, at
ss the cell draws 32.8 uA at VDD, each bitline carries 21.0 fF and each data line 29.7 fF, and the
leg is 2.02 kOhm near VDD. The model puts BLB 326.5 mV below BL and DLB 241.6 mV below DL when SAE
crosses VDD/2, 536.7 ps after the wordline.

The failure rate combines five Gaussian margins, taken as independent: the differential at SAE
against the sense amplifier's offset, both lobes of the read butterfly and both write directions.
Each sigma is linearised in the kit's threshold mismatch, A / sqrt(W L) a device with A from the
kit's mismatch library (3.9 mV um for NMOS, 2.2 mV um for PMOS), by a 10 mV shift of each device
in turn (1 mV in the sense amplifier). The linearised quantities are:

| Margin | Devices | From |
|---|---|---|
| differential at SAE | cell 15's six devices, through its read current | the model's own integration |
| sense amplifier offset | the 16 devices of its first stage, latch and threshold inverters, fingers by width | OA minus OB of the extracted slice from the latch's balance point, read in its linear growth |
| read lobes | the bitcell's six devices | the rnm bench's sweep (arasnap.margins) |
| write margins | cell 15's six devices in the slice | the wm bench's sweeps through the write path (arasnap.wm) |

Mobility, width and length mismatch, which the kit also draws, are left out, and so are the
timing block's and the leg's devices. At tt, ss and ff the linearised offset sigma is 7.89, 7.68
and 8.38 mV, against 7.91 mV from 30 mismatch samples of the offset bench at tt in the CI run and
7.03 and 9.28 mV by hand at ss and ff. The failure rates below lie far beyond anything that a
Gaussian tail can be trusted for or a sample run could check. They rank the corners, no more.

The figures are those of the model bench in the CI run above, at each corner's own supply and
temperature, on the extracted slice and units (`signoff sim signoff/arasnap.toml model --corner
NAME` gives the same). The agreement row holds the bitline differential at SAE, which is the
specification's figure; the data-line figure is printed beside it.

| Corner | dv at the bitlines, model | transistor | error | dv at DL, model | transistor | t_dev (transistor) | I_read at VDD | sigma dv | sigma offset | fail_per_bit | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 378.5 mV | 370.2 mV | 2.25 % | 269.0 mV | 296.1 mV | 329.8 ps (330.0) | 60.0 uA | 12.4 mV | 7.89 mV | 3.5e-67 | 289 s |
| ss, 1.08 V, -40 C | 326.5 mV | 320.7 mV | 1.80 % | 241.6 mV | 267.2 mV | 536.7 ps (538.0) | 32.8 uA | 16.3 mV | 7.68 mV | 3.1e-37 | 301 s |
| ff, 1.32 V, 85 C | 397.6 mV | 391.0 mV | 1.70 % | 293.2 mV | 306.2 mV | 237.7 ps (237.2) | 87.3 uA | 11.2 mV | 8.38 mV | 1.1e-47 | 273 s |
| sf, 1.08 V, -40 C | 292.9 mV | 287.2 mV | 1.96 % | 220.0 mV | 244.2 mV | 416.6 ps (417.1) | 37.6 uA | 14.2 mV | 7.03 mV | 2.3e-32 | 289 s |
| fs, 1.08 V, 85 C | 382.2 mV | 374.0 mV | 2.20 % | 267.1 mV | 291.8 mV | 427.7 ps (428.4) | 46.6 uA | 13.0 mV | 9.34 mV | 9.9e-41 | 284 s |

The planted fault early_sae (tests/faults/model_early_sae.patch) gates SAE with the replica
wordline in place of the replica's discharged tap. With the replica bitline and the faster gates
from the tap to SAE, the fault's wordline-to-SAE is 0.07 to 0.08 ns at ff, 1.32 V against 0.21 to
0.24 ns without it, and the CI run gave 72.3 and 81.6 mV with the fault (311.2 and 306.2 mV
without) at -40 and 85 C, below the 120 mV of sense_differential_high_supply, so it is caught.

The CPU time is the model's own figure (model_cpu_s, its process and every ngspice run it
started), with the CI run's other benches sharing the machine. Each run writes its block runs under its
sign-off folder (cell, leg, capacitance, precharge, timing, read, rnm, wm, offset). `make records`
runs the model over supply and temperature at every corner, and a few mismatch samples of the
transistor read beside the model's sigma, outside CI; doc/model_records.rst holds the result of
its last run, made on the earlier slice and not repeated since the column-pair unit. Over
the 60 points of 0.9 to 1.32 V and -40 to 85 C the model agreed within 1.58 % (tt, 1.32 V, -40 C),
and the smallest differential was 134 mV, with the highest failure rate a bit of 4.1e-12 (sf,
0.9 V, -40 C). Eight mismatch samples of the transistor read at tt spread by 12.6 mV (one
standard deviation) against the model's linearised 10.2 mV, which counts cell 15 alone and
leaves out the replica timing, the leg and every other device.

## Control logic

The control logic (rtl/arasnap_ctrl.sv) registers A, D and the decoded read and write strobes at
the rising edge of CLK, and RST_N clears it. rtl/arasnap.sv is a behavioural, synthesisable view
of the whole macro for users. A self-checking testbench runs the control logic with a model of
the array behind it against a scoreboard and the behavioural macro (directed sequences and three
seeded random runs with resets), and a reset test fails on any unknown output. Both run in Icarus
on the RTL and on the synthesised gate netlist (`make logic`, the `logic` bench). The kit's stock
OpenROAD flow routes the logic (`make flow`, the `flow` bench, in build/flow) with the slow and
fast Liberty corners and a 5 % derate. Its outputs are held to 0.63 ns after CLK at the slow
corner and 0.38 ns at the fast one, each timed in its own session, which keeps WLEN after the
last predecoder output at that corner. The document "Control logic" gives the measurement
behind that number.

The logic rows of the table above are from the CI run. Run alone, the flow took 37 s of wall time and 44 s of
CPU on two cores. On transistors, with the routed netlist and its wire loads, WLEN reaches the
final NAND gates 0.132 ns after the last predecoder output at worst (fs, 1.08 V, -40 C), against
0.270 ns with the synthesised netlist (`make wlen-tap`, outside CI).

## Use

    make sim      # one pattern run at tt, 1.2 V, 27 C: bit errors and access time
    make power-split  # the power bench with one supply a block: charge a read a block, outside CI
    make logic    # logic testbench and reset test in Icarus, RTL and gate netlist
    make flow     # the control logic through the stock OpenROAD flow
    make check    # build from source, unit tests, signoff run on both configurations
    make plots    # the datasheet's plots and typical figures, outside CI (about half an hour with 2 jobs)
    make records  # the model over supply and temperature at every corner, outside CI

`make sim` runs the pattern bench at one point, which takes about 24 CPU minutes at a charge
tolerance of 1e-15 C (CORNER, SIM_VDD and SIM_TEMP choose another point). A plain `signoff sim
signoff/arasnap.toml pattern --corner NAME` runs every pattern row's points at that corner, six
runs at tt.

`make check` is what CI runs (`.ci/run`). It installs the Python packages of requirements.txt
(once, stamped in build/), builds the control logic from its SystemVerilog with Yosys, draws the
column-pair unit, a tile of eight and the slice (`make layout`), writes the stimulus and the macro netlist, runs the tests under tests/,
prints signoff/pending, measures our layout rules on the slice (`make rules`), and runs
`signoff run` whole on signoff/arasnap.toml, signoff/arasnap_slice.toml and
signoff/arasnap_unit.toml. `signoff` is a tool
that the project needs and does not install: it judges what the project has built.
`make crossings` runs each block's shortest bench at three crossing points, outside CI
(doc/crossings.rst). Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means
that every failing item is on the pending list.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; runs the benches at every corner and judges each row |
| ngspice (45) | every simulation, with the kit's OSDI PSP models |
| Yosys (with read_slang) | synthesis of the control logic to the kit's standard cells |
| Icarus Verilog 13 | the logic testbench and reset test |
| OpenROAD and the stock flow under `FLOW_HOME` | place and route of the control logic |
| Python 3 with numpy, scipy and pytest | margin extraction, pattern vectors and checker, tests |
| matplotlib | the datasheet's plots (`make plots` only) |
| KLayout's Python module (`$PYTHON_EXE`, or the klayout package) | the slice's layout script, our rule script and the layout plot |
| IHP SG13G2 kit under `PDK_ROOT` | sg13_lv devices and standard cells |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; cells/arasnap.sp is typed out by cells/arasnap_gen.py |
| rtl/, synth/ | control logic, the behavioural macro, synthesis and netlist scripts |
| flow/ | the flow's configuration and constraints for the control logic |
| benches/ | ngspice decks of the pattern, offset, leakage, power and read benches, the WLEN tap and routed-read decks, and the logic testbenches (benches/logic) |
| arasnap/ | margin extraction (rnm, wm), loop opening, pattern vectors and checker, the error-budget model and its records, the logic and flow benches |
| layout/ | the layout scripts of the column-pair unit, its tile of eight and the slice (kit PCells, `make layout`), their shared helpers, our rule script and the script of doc/slice_layout.png |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots (doc/plots.py), the model's records, the control logic's timing, design review, design failures, the crossings' record and the slice's layout plot |
| tests/ | unit tests; tests/cases holds inputs written here |
