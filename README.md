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
the bench runs the macro; those marked schematic use the hand-written netlists. The table is from
the CI run of `make check` on a clean clone of f4cb999 (`signoff run signoff/arasnap.toml`, and
signoff/arasnap_slice.toml for the slice), which ended SIGNOFF OPEN for signoff/arasnap.toml
(every failing item is on the pending list) and SIGNOFF PASS for signoff/arasnap_slice.toml.
signoff prints "met on the schematic" for every row that names no cell, although the pattern,
power and read decks include the macro netlist that carries the extracted slice; the column below
says which netlist each figure came from.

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
| model against transistors | at most 15 % | not built | | |
| logic bench failures | 0 | 0 | RTL and gate netlist, Icarus | |
| unknown outputs after reset | 0 | 0 | RTL and gate netlist, Icarus | |
| flow: route violations, setup and hold slack | 0, at least 0 ns | 0, 0.0327 ns, 0.0914 ns | slow and fast Liberty, 5 % derate | routed |
| pattern errors at 0.9 V (stretch) | 0 bits | 0 (access 4.63 ns) | tt, 0.9 V, 27 C | extracted |
| data-line differential at SAE (our row) | 120 to 400 mV | 173.4 mV (highest 237.1 mV) | five corners at 1.08 V, -40 and 85 C | extracted |
| the same at 1.32 V (our row) | 120 to 400 mV | 294.2 to 298.3 mV | ff at -40 and 85 C | extracted |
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
holding the opposing data). Per corner at 1.08 V, -40 and 85 C, from the run above: ss 203.5 and
179.0 mV, sf 173.4 and 173.9 mV, fs 203.8 and 210.2 mV, tt 188.7 and 191.3 mV, ff 237.1 and 235.9
mV (-40 C first). The read bench's own access at ss, 1.08 V, 85 C is 3.91 ns. Read access in the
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
sign-offs) took 25.6 minutes (150 CPU minutes) on 8 cores.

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

The logic rows of the table above are from `signoff sim signoff/arasnap.toml logic` and `flow`
at tt_1p20V_27C on this branch, not from a CI run. The flow took 37 s of wall time and 44 s of
CPU on two cores. On transistors, with the routed netlist and its wire loads, WLEN reaches the
final NAND gates 0.132 ns after the last predecoder output at worst (fs, 1.08 V, -40 C), against
0.270 ns with the synthesised netlist (`make wlen-tap`, outside CI).

## Use

    make sim      # the pattern run at typical: bit errors and access time
    make logic    # logic testbench and reset test in Icarus, RTL and gate netlist
    make flow     # the control logic through the stock OpenROAD flow
    make check    # build from source, unit tests, signoff run on both configurations
    make plots    # the datasheet's plots and typical figures, outside CI (about half an hour with 2 jobs)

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
| arasnap/ | margin extraction (rnm, wm), loop opening, pattern vectors and checker |
| layout/ | the slice's layout script (kit PCells, `make layout`) and the script of doc/slice_layout.png |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots (doc/plots.py), design review, design failures, the crossings' record and the slice's layout plot |
| tests/ | unit tests; tests/cases holds inputs written here |
