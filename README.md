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

The figures below are simulated on transistors in ngspice with the kit's corner models. Those
marked extracted use the drawn slice as extracted by the sign-off (column 15 and its periphery: 16
cells, precharge, both mux legs, write driver and sense amplifier), inside the whole macro where
the bench runs the macro; those marked schematic use the hand-written netlists, and those marked
model come from the error budget. The table is from the CI run of `.ci/run` on a clean clone of
63e9850 with an empty HOME (`signoff run signoff/arasnap.toml`, and signoff/arasnap_slice.toml
for the slice), which ended SIGNOFF PASS for both configurations. `signoff sim` prints "met on
the schematic" for rows whose decks reach the extracted slice through the macro netlist, so the
column below says which netlist each figure came from.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| pattern errors, typical | 0 bits | 0 | tt, 1.2 V, 27 C | extracted |
| pattern errors, 1.08 V | 0 bits | 0 | all five corners at -40 and 85 C | extracted |
| pattern errors, 1.32 V | 0 bits | 0 | ff at -40 and 85 C | extracted |
| read access, clock to Q | at most 5 ns | 3.90 ns | ss, 1.08 V, 85 C | extracted |
| read noise margin, mean minus 3 sigma (30 samples) | at least 50 mV | 142.3 mV | ff, 1.08 V, 85 C | schematic cell |
| write margin through the write path, smaller lobe | at least 200 mV | 325.7 mV | sf, 1.08 V, -40 C | extracted |
| sense offset sigma (30 samples) | at most 12 mV | 6.24 mV | tt, 1.2 V, 27 C | extracted |
| standby leakage a bit | at most 5 nA | 1.72 nA | ff, 1.32 V, 85 C | schematic cell |
| read power at 50 MHz | at most 0.3 mW | 0.216 mW | tt, 1.2 V, 27 C | extracted |
| model against transistors | at most 15 % | 0.80 % | ff, 1.32 V, 85 C | model and extracted |
| logic bench failures | 0 | 0 | RTL and gate netlist, Icarus | |
| unknown outputs after reset | 0 | 0 | RTL and gate netlist, Icarus | |
| flow: route violations, setup and hold slack | 0, at least 0 ns | 0, 0.0327 ns, 0.0914 ns | slow and fast Liberty, 5 % derate | routed |
| pattern errors at 0.9 V (stretch) | 0 bits | 0 (access 4.63 ns) | tt, 0.9 V, 27 C | extracted |
| data-line differential at SAE (our row) | 120 to 400 mV | 171.4 mV (highest 207.3 mV) | five corners at 1.08 V, -40 and 85 C | extracted |
| the same at 1.32 V (our row) | 120 to 400 mV | 247.8 to 251.4 mV | ff at -40 and 85 C | extracted |
| write margin at 1.32 V (our row) | at least 200 mV | 454.6 mV | ff at -40 and 85 C | extracted |
| slice DRC, LVS, extraction | clean | 0 DRC errors, LVS match, both faults caught | build/layout/arasnap_slice.gds | drawn |

The sense offset row runs at the typical corner in CI. Run by hand at every corner (`signoff sim
signoff/arasnap.toml offset --corner NAME --samples 30`, extracted slice), it gave 6.24 mV at tt,
6.00 mV at ss, 5.96 mV at sf, 6.78 mV at fs and 8.95 mV at ff. The read-power figure is the
supply's mean power over four reads (160 to 240 ns of the power bench); on the first macro,
without the drawn slice, the same bench gave 0.089 mW. A copy of the power deck with each block
fed through its own source puts 112 of the 180 uA in the eight sense amplifiers, whose latch,
release devices and second tail were enlarged for offset on the drawn slice (the design
failures, "Read power above the plan's budget").

The differential at SAE is taken at DL, the node that the sense amplifier sees, when SAE crosses
VDD/2 in the read bench (benches/read.sp: a write and a read of cell (15, 15) against 15 cells
holding the opposing data, with column 14's row-15 cell set so that BL14 falls beside DL). Per
corner at 1.08 V, -40 and 85 C: ss 172.6 and 176.4 mV, sf 171.6 and 171.4 mV, fs 201.7 and 207.3
mV, tt 186.0 and 188.4 mV, ff 200.2 and 199.0 mV (-40 C first), from the release run of 63e9850
below, whose lowest and highest figures are those of the CI run. Before column 14's cell was set, ss at -40 C gave 203.5 mV and ff 237.1 mV
(the design failures, "Model against transistors off by 7 to 8 %"). The read bench's own access at ss, 1.08 V, 85 C is 3.91 ns. Read access in the
pattern run is 3.90 ns at ss, 1.08 V, 85 C: within the 5 ns limit, but above the plan's 3.0 ns;
the sense amplifier takes about 2.1 ns from SAE to Q there, because each of its internal nets
carries 10 to 14 fF of drawn wire and its latch devices are long for matching (the design
failures, "Read access above the plan's budget on the drawn slice").

The slice is drawn by layout/arasnap_slice.py from the kit's PCells (doc/slice_layout.png): 16.30
x 114.23 um, 1,862 um2, with the bitcells on a pitch of 5.24 x 2.16 um. Our own script measures LU.b and the
wide-metal spacing rules on it in `make check` (layout/rules.py; no violations).

One pattern run (75 cycles of 20 ns after a shortened reset) took 8.4 CPU minutes at typical,
timed with ngspice on the typical deck of a CI run, with the charge tolerance of 1e-15 C that the
bench now sets added by hand, and eight runs sharing the machine. Before the pattern was cut
(writes to addresses that hold no real cell dropped, reset shortened) the same measure gave 9.47
minutes, and 6.70 after it, both on the schematic slice. The drawn slice needs a tighter charge
tolerance (1e-15 C) against timestep failures at ff, -40 C and sf, 85 C, which costs about 1.7
times; the run is above the plan's 6 minutes and stands in signoff/pending (the design failures,
"Pattern runs that stopped on a timestep"). The whole CI run (.ci/run: install, build, tests, both
sign-offs) of 63e9850 took 27.4 minutes of wall time and 171 CPU minutes on 8 cores, with the
model bench at five corners and all four planted faults. Two later runs on clean clones, of
3b37322 and 64e6a39, took 27.4 minutes (166 CPU minutes) and 32.0 minutes (189 CPU minutes),
with identical figures; the last is over the 30 minutes that CI aims at and stands in
signoff/pending.

signoff/pending also holds pattern_cpu_time: the plan's 6 CPU minutes a pattern run, which
four recorded attempts show out of reach (the design failures, "Pattern run above the plan's CPU
time").

In the same clean clone of 63e9850, with a copy of the locked limits beside it so that the lock
was compared, `signoff run signoff/arasnap.toml --release` and `signoff run
signoff/arasnap_slice.toml --release` both ended SIGNOFF PASS (lock passed, every row and both
faults of each configuration passed). The release run's figures were those of the CI run.

## Model

The error budget in arasnap/model.py predicts the data-line differential at SAE for a read of
cell (15, 15), and the failure rate a bit. It is the bench model in signoff/arasnap.toml, and the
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
ss the cell draws 32.8 uA at VDD, each bitline carries 16.4 fF and each data line 25.3 fF, and the
leg is 2.02 kOhm near VDD. The model puts BLB 238.8 mV below BL and DLB 172.9 mV below DL when SAE
crosses VDD/2, 351.5 ps after the wordline.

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
timing block's and the leg's devices. At tt, ss and ff the linearised offset sigma is 6.56, 6.22
and 8.88 mV, against 6.24, 6.00 and 8.95 mV from 30 mismatch samples of the offset bench. The
failure rates below lie 11.8 sigma or further out on every margin (the write margin at sf is the
nearest), far beyond anything that a Gaussian tail can be trusted for or a sample run could check.
They rank the corners, no more.

The figures are those of the model bench in the CI run above, at each corner's own supply and
temperature, on the extracted slice (`signoff sim signoff/arasnap.toml model --corner NAME` gives
the same).

| Corner | dv model | dv transistor | error | t_dev (transistor) | I_read at VDD | sigma dv | sigma offset | fail_per_bit | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 214.5 mV | 213.0 mV | 0.75 % | 232.9 ps (228.6) | 60.0 uA | 10.2 mV | 6.56 mV | 3.5e-67 | 148 s |
| ss, 1.08 V, -40 C | 172.9 mV | 172.6 mV | 0.19 % | 351.5 ps (347.2) | 32.8 uA | 11.7 mV | 6.22 mV | 3.2e-37 | 157 s |
| ff, 1.32 V, 85 C | 249.8 mV | 247.8 mV | 0.80 % | 177.0 ps (172.2) | 87.3 uA | 8.8 mV | 8.88 mV | 1.1e-47 | 146 s |
| sf, 1.08 V, -40 C | 172.0 mV | 171.6 mV | 0.23 % | 286.6 ps (282.5) | 37.6 uA | 11.3 mV | 6.24 mV | 2.3e-32 | 144 s |
| fs, 1.08 V, 85 C | 207.4 mV | 207.3 mV | 0.06 % | 300.5 ps (295.3) | 46.6 uA | 10.2 mV | 7.05 mV | 9.9e-41 | 143 s |

The planted fault early_sae (tests/faults/model_early_sae.patch) gates SAE with the replica
wordline in place of the replica's discharged tap. On a patched copy at ss, 1.08 V, -40 C it moved
t_dev from 351.5 to 133.1 ps, dv_model_mv from 172.9 to 34.4 mV and fail_per_bit from 3.2e-37 to
9.3e-7, and the read bench gave 34.2 mV, so the row sense_differential (at least 120 mV) fails.
The fault is judged in CI on the row sense_differential_high_supply, which takes two read runs
where sense_differential takes ten; a patched copy gave 69.2 and 73.9 mV there (ff, 1.32 V,
-40 and 85 C, `signoff sim signoff/arasnap.toml read --corner ff_1p32V_85C`).

The CPU time is the model's own figure (model_cpu_s, its process and every ngspice run it
started), with two or three runs sharing the machine. Each run writes its block runs under its
sign-off folder (cell, leg, capacitance, precharge, timing, read, rnm, wm, offset). `make records`
runs the model over supply and temperature at every corner, and a few mismatch samples of the
transistor read beside the model's sigma, outside CI; doc/model_records.rst holds the result. Over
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
fast Liberty corners and a 5 % derate. Its outputs are held to 0.64 ns after CLK, which keeps
WLEN after the last predecoder output. The document "Control logic" gives the measurement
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
slice (`make layout`), writes the stimulus and the macro netlist, runs the tests under tests/,
prints signoff/pending, measures our layout rules on the slice (`make rules`), and runs
`signoff run` whole on signoff/arasnap.toml and signoff/arasnap_slice.toml. `signoff` is a tool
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
| layout/ | the slice's layout script (kit PCells, `make layout`) and the script of doc/slice_layout.png |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots (doc/plots.py), the model's records, the control logic's timing, design review, design failures, the crossings' record and the slice's layout plot |
| tests/ | unit tests; tests/cases holds inputs written here |
