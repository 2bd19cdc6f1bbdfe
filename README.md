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
the error budget. The table is from the CI run of `.ci/run` on a clean clone of 95108d2 with an
empty HOME (`signoff run` on signoff/arasnap.toml, signoff/arasnap_slice.toml and
signoff/arasnap_unit.toml), which ended SIGNOFF PASS for signoff/arasnap_slice.toml and SIGNOFF OPEN for the other two, whose failing items are all on the pending list (read_power and the planted fault early_sae in signoff/arasnap.toml, the systematic offset in signoff/arasnap_unit.toml). `signoff sim` prints "met on the schematic"
for rows whose decks reach the extracted cells through the macro netlist, so the column below
says which netlist each figure came from.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| pattern errors, typical | 0 bits | 0 | tt, 1.2 V, 27 C | extracted |
| pattern errors, 1.08 V | 0 bits | 0 | all five corners at -40 and 85 C | extracted |
| pattern errors, 1.32 V | 0 bits | 0 | ff at -40 and 85 C | extracted |
| read access, clock to Q | at most 5 ns | 3.49 ns | ss, 1.08 V, 85 C | extracted |
| read noise margin, mean minus 3 sigma (30 samples) | at least 50 mV | 142.3 mV | ff, 1.08 V, 85 C | schematic cell |
| write margin through the write path, smaller lobe | at least 200 mV | 325.7 mV | sf, 1.08 V, -40 C | extracted |
| sense offset sigma (30 samples) | at most 12 mV | 7.91 mV | tt, 1.2 V, 27 C | extracted |
| standby leakage a bit | at most 5 nA | 1.72 nA | ff, 1.32 V, 85 C | schematic cell |
| read power at 50 MHz | at most 0.3 mW | 0.3034 mW, not met | tt, 1.2 V, 27 C | extracted |
| model against transistors, bitline differential at SAE | at most 15 % | 4.61 % | fs, 1.08 V, 85 C | model and extracted |
| logic bench failures | 0 | 0 | RTL and gate netlist, Icarus | |
| unknown outputs after reset | 0 | 0 | RTL and gate netlist, Icarus | |
| flow: route violations, setup and hold slack | 0, at least 0 ns | 0, 0.0244 ns, 0.0915 ns | slow and fast Liberty, 5 % derate | routed |
| pattern errors at 0.9 V (stretch) | 0 bits | 0 (access 4.22 ns) | tt, 0.9 V, 27 C | extracted |
| data-line differential at SAE (our row) | 120 to 400 mV | 187.9 mV (highest 279.0 mV) | five corners at 1.08 V, -40 and 85 C | extracted |
| the same at 1.32 V (our row) | 120 to 400 mV | 293.5 to 295.5 mV | ff at -40 and 85 C | extracted |
| selected leg closed to the first tail (our row) | above 0 ps | 103 ps | ff, 1.08 V, 85 C | extracted |
| the same at 1.32 V (our row) | above 0 ps | 66 ps | ff at -40 and 85 C | extracted |
| write margin at 1.32 V (our row) | at least 200 mV | 454.6 mV | ff, 1.32 V, 85 C | extracted |
| unit offset with no mismatch (our row) | within 0.5 mV | -1.76 mV, not met | ff, 1.32 V, 85 C | extracted unit |
| unit, tile of eight and slice: DRC, LVS, extraction | clean | 0 DRC errors, LVS match, every planted fault of the slice and unit caught | build/layout | drawn |

Read power is 1 % over its limit and stands in signoff/pending with the design failures' account
of five attempts. The power bench reads addresses 30 and 31 in turn, so every read changes
column. A copy of its deck with each block on its own supply source (design failures, "Read
power over the limit with working column changes") put most of the current in the seven units'
sense amplifiers and their local selects, which must open the new leg before the wordline rises.
On the deck of 391324a, whose amplifier has the sizes above, each unit drew 11.5 uA in its
amplifier, 8.7 uA in its local selects and 2.0 uA in its output latch at tt, 1.2 V, 27 C, about
0.44 pC a read in all against the plan's 0.3 pC (sa_charge in signoff/pending).

The sense offset row runs at the typical corner in CI. Run by hand on the extracted slice at
391324a, whose amplifier differs from the one above only in the strap order of the local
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
(benches/unit_offset.sp). It is -0.65 mV at tt, -1.76 mV at ff, 1.32 V, 85 C, -0.46 mV at fs, -0.12 mV at sf and -0.01 mV at ss in the CI run, against the 0.5 mV that the row allows, since the
release devices went from 1.2 to 2.4 um to bring the offset sigma within the limit (13.75 mV
before). It stands in signoff/pending.

The differential at SAE is taken at DL, the node that the sense amplifier sees, when SAE crosses
VDD/2 in the read bench (benches/read.sp: a write and a read of cell (15, 15) against 15 cells
holding the opposing data, with column 14's row-15 cell set so that BL14 falls beside DL). The
read bench also prints SAE to Q, and the time from the selected leg's close (its NMOS gate below
10 % of VDD and its PMOS gate above 90 %) to the first tail's gate at VDD/2, which the rows
sense_interlock hold above zero. From the CI run:

| Corner | Supply | Temperature | dv at DL | dv at the bitlines | SAE to Q | leg closed to first tail | read access |
|---|---|---|---|---|---|---|---|
| ff | 1.08 V | -40 C | 233.8 mV | 294.5 mV | 0.91 ns | 110 ps | 2.00 ns |
| ff | 1.08 V | 85 C | 234.3 mV | 295.8 mV | 0.90 ns | 103 ps | 2.20 ns |
| fs | 1.08 V | -40 C | 270.7 mV | 353.2 mV | 1.21 ns | 140 ps | 2.55 ns |
| fs | 1.08 V | 85 C | 279.0 mV | 358.1 mV | 1.18 ns | 131 ps | 2.77 ns |
| sf | 1.08 V | -40 C | 187.9 mV | 228.7 mV | 1.17 ns | 146 ps | 2.51 ns |
| sf | 1.08 V | 85 C | 192.9 mV | 238.4 mV | 1.15 ns | 136 ps | 2.72 ns |
| ss | 1.08 V | -40 C | 217.5 mV | 268.9 mV | 1.54 ns | 184 ps | 3.19 ns |
| ss | 1.08 V | 85 C | 228.3 mV | 285.4 mV | 1.52 ns | 174 ps | 3.45 ns |
| tt | 1.08 V | -40 C | 226.6 mV | 284.4 mV | 1.19 ns | 143 ps | 2.53 ns |
| tt | 1.08 V | 85 C | 234.6 mV | 296.8 mV | 1.17 ns | 133 ps | 2.74 ns |
| ff | 1.32 V | -40 C | 295.5 mV | 377.8 mV | 0.58 ns | 66 ps | 1.38 ns |
| ff | 1.32 V | 85 C | 293.5 mV | 371.6 mV | 0.61 ns | 66 ps | 1.63 ns |

SAE to Q is 1.52 ns at ss, 1.08 V, 85 C, above the plan's 1.2 ns (sae_to_q in signoff/pending).
Read access in the pattern run is 3.49 ns at ss, 1.08 V, 85 C, within the 5 ns limit and the
plan's 3.5 ns (the read bench's own access there is 3.45 ns).

The column-pair unit is drawn by layout/arasnap_unit.py from the kit's PCells: 10.48 x 92.45 um
(968.88 um2). Eight of them abut with no DRC error (layout/arasnap_unit_x8.py, 83.84 x 92.45 um).
The input pair is two common-centroid rows between dummies, the latch and release devices are
interleaved between dummies with each device's fingers facing one way, both data lines cross on
Metal4 at mirrored vias, and VSS tracks run beside the latch nodes' straps and the data lines.
The slice (layout/arasnap_slice.py, doc/slice_layout.png) is 10.48 x 131.96 um, with the
bitcells on a pitch of 5.24 x 2.16 um. Our own script measures LU.b and the wide-metal spacing
rules on the unit and the slice in `make check` (layout/rules.py; no violations).

The CI run of 95108d2 took 48.0 minutes of wall time and 285 CPU minutes (user and system time
of .ci/run and everything it started, on 8 cores), against the 150 CPU minutes that a 2-core
machine allows in 120 minutes; ci_time stays in signoff/pending. The minutes of each bench in
that run, summed over its runs (`python3 -m arasnap.run_minutes build/signoff/NAME`, which
takes each run's span from the files it leaves, so a run waiting for a core counts as well):

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| arasnap | pattern | 14 | 213.6 |
| arasnap | offset | 30 | 23.1 |
| arasnap | model | 5 | 21.2 |
| arasnap | read | 12 | 9.3 |
| arasnap | rnm | 300 | 4.2 |
| arasnap | faults interlock_removed and early_sae (read) | 4 | 3.0 |
| arasnap | power | 1 | 1.4 |
| arasnap | wm | 12 | 1.2 |
| arasnap | flow, logic, leakage and the logic fault | 4 | 0.8 |
| arasnap_slice | wm and its fault | 20 | 2.5 |
| arasnap_unit | unit_offset | 5 | 3.8 |

The pattern runs set the total. With the stand-in cells of rows 0 to 14 they ran at ngspice's
default charge tolerance at every point tried by hand, but a CI run then stopped one during the
supply ramp, so the bench is back at a charge tolerance of 1e-15 C, which costs about 1.7 times
(the design failures, "Default charge tolerance given up again"). pattern_cpu_time in
signoff/pending holds the plan's 6 CPU minutes a run.

signoff/pending also lists the parts of the whole macro that are not drawn yet (the shrunk cell,
the array, the row decoder, the timing and control blocks, their assembly, the LEF and the
macro's area), and the plan's budgets that are not met.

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
| transient of the same as PCH_N rises | the levels the lines start from, about 30 mV above VDD |
| transient of timing, row decoder, row 15's 16 cells and wire, and eight sense amplifiers on SAE | the far-end wordline of row 15, and t_dev from its VDD/2 crossing to SAE's |
| the read bench's deck (benches/read.sp) on the same blocks | the transistor differential at DL and DLB |

The network has a bitline and a data line on each side of the pair, joined by the leg, and
column 14's bitlines, whose read couples onto DL through the drawn wire and the off leg. It
integrates C dV/dt = I(V_WL(t), V) from the moment the wordline leaves ground until SAE, with C
the capacitance matrix and the cells' currents following the simulated wordline. For example, at
ss the cell draws 32.8 uA at VDD, each bitline carries 21.0 fF and each data line 29.7 fF, and the
leg is 2.02 kOhm near VDD. The model puts BLB 279.4 mV below BL and DLB 203.4 mV below DL when SAE
crosses VDD/2, 462.9 ps after the wordline.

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
timing block's and the leg's devices. At tt, ss and ff the linearised offset sigma is 7.90, 7.68
and 8.38 mV, against 7.91 mV from 30 mismatch samples of the offset bench at tt in the CI run and
7.03 and 9.28 mV by hand at ss and ff. The failure rates below lie far beyond anything that a
Gaussian tail can be trusted for or a sample run could check. They rank the corners, no more.

The figures are those of the model bench in the CI run above, at each corner's own supply and
temperature, on the extracted slice and units (`signoff sim signoff/arasnap.toml model --corner
NAME` gives the same). The agreement row holds the bitline differential at SAE, which is the
specification's figure; the data-line figure is printed beside it.

| Corner | dv at the bitlines, model | transistor | error | dv at DL, model | transistor | t_dev (transistor) | I_read at VDD | sigma dv | sigma offset | fail_per_bit | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 357.6 mV | 343.3 mV | 4.17 % | 251.6 mV | 268.6 mV | 310.2 ps (314.4) | 60.0 uA | 11.7 mV | 7.90 mV | 3.5e-67 | 248 s |
| ss, 1.08 V, -40 C | 279.4 mV | 268.9 mV | 3.92 % | 203.4 mV | 217.5 mV | 462.9 ps (469.0) | 32.8 uA | 14.2 mV | 7.68 mV | 1.1e-36 | 257 s |
| ff, 1.32 V, 85 C | 384.3 mV | 371.6 mV | 3.41 % | 279.2 mV | 293.5 mV | 228.2 ps (230.5) | 87.3 uA | 10.6 mV | 8.38 mV | 1.1e-47 | 236 s |
| sf, 1.08 V, -40 C | 238.9 mV | 228.7 mV | 4.48 % | 175.6 mV | 187.9 mV | 344.3 ps (347.3) | 37.6 uA | 11.7 mV | 7.03 mV | 2.3e-32 | 263 s |
| fs, 1.08 V, 85 C | 374.6 mV | 358.1 mV | 4.61 % | 263.4 mV | 279.0 mV | 421.2 ps (427.5) | 46.6 uA | 12.8 mV | 9.35 mV | 9.9e-41 | 256 s |

The planted fault early_sae (tests/faults/model_early_sae.patch) gates SAE with the replica
wordline in place of the replica's discharged tap. On the earlier slice it moved the differential
at ff, 1.32 V to about 70 mV, below the row sense_differential_high_supply. Since the replica's
load on D3 went to minimum size for the heavier SAE, the discharged tap follows the replica
wordline by only about 40 ps there, and the CI run of 391324a gave 233.6 and 236.8 mV with the
fault (296.1 and 294.1 mV without), inside the row's window. The fault stays in as a listed miss
in signoff/pending.

The CPU time is the model's own figure (model_cpu_s, its process and every ngspice run it
started), with two or three runs sharing the machine. Each run writes its block runs under its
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

    make sim      # the pattern run at typical: bit errors and access time
    make logic    # logic testbench and reset test in Icarus, RTL and gate netlist
    make flow     # the control logic through the stock OpenROAD flow
    make check    # build from source, unit tests, signoff run on both configurations
    make plots    # the datasheet's plots and typical figures, outside CI (about half an hour with 2 jobs)
    make records  # the model over supply and temperature at every corner, outside CI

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
