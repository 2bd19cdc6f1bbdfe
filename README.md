# Arasnap

Arasnap is a 256-bit single-port synchronous SRAM macro for IHP SG13G2, built from sg13_lv devices
for the register and scratchpad memories of a small accelerator. It holds 32 words of 8 bits in a
16 by 16 array of 6T cells, with a 2:1 column mux in front of 8 latch-type sense amplifiers. An
access starts at the rising clock edge, a read puts the word on Q, and a write stores D in the
same cycle. It runs at 50 MHz from one supply of 1.08 to 1.32 V between -40 and 85 C, with no trim.

The cell margins are measured with Seevinck's rotated-coordinate method and held against the sense
amplifier's offset over corners and mismatch.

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

Every figure below comes from the schematic (no layout is drawn yet), simulated on transistors in
ngspice with the kit's corner models, in the CI run of `make check` on a clean clone
(`signoff run signoff/arasnap.toml`, and signoff/arasnap_slice.toml for the slice). Both ended
SIGNOFF OPEN, with every failing item on the pending list.

| Row | Limit | Worst | Where |
|---|---|---|---|
| pattern errors, typical | 0 bits | 0 | tt, 1.2 V, 27 C |
| pattern errors, 1.08 V | 0 bits | 0 | all five corners at -40 and 85 C |
| pattern errors, 1.32 V | 0 bits | 0 | ff at -40 and 85 C |
| read access, clock to Q | at most 5 ns | 3.31 ns | ss, 1.08 V, 85 C |
| read noise margin, mean minus 3 sigma (30 samples) | at least 50 mV | 142.3 mV | ff, 1.08 V, 85 C |
| write margin, smaller lobe | at least 200 mV | 431.6 mV | ff, 1.08 V, 85 C |
| sense offset sigma (30 samples) | at most 12 mV | 9.06 mV | tt, 1.2 V, 27 C |
| standby leakage a bit | at most 5 nA | 1.72 nA | ff, 1.32 V, 85 C |
| read power at 50 MHz | at most 0.3 mW | 0.089 mW | tt, 1.2 V, 27 C |
| model against transistors | at most 15 % | not built | |
| logic bench, reset test, flow | 0 and no negative slack | not built | |
| pattern errors at 0.9 V (stretch) | 0 bits | 0 | tt, 0.9 V, 27 C |

The write margin is taken with the cell's bitlines driven to the rails, so the drop across the
mux leg and the write driver is not in it yet. At typical without mismatch the rnm bench gives a
hold margin of 477 mV and a read margin of 240 mV, and the wm bench 491 mV
(`signoff sim signoff/arasnap.toml rnm --corner tt_1p20V_27C`, and wm likewise).

The macro as simulated holds 1,386 PSP devices, 492 of them in the synthesised control logic.
One pattern run (98 cycles of 20 ns after a reset ramp) took 8.8 CPU minutes at typical, timed with
ngspice on the deck that `signoff sim signoff/arasnap.toml pattern --corner tt_1p20V_27C` writes,
with four runs sharing the machine. That is above the plan's 6 minutes and stands in
signoff/pending. The bench's limit is set to 30 minutes from it. The whole sign-off of
signoff/arasnap.toml took 27 minutes on 8 cores in the CI run.

## Use

    make sim      # the pattern run at typical: bit errors and access time
    make check    # build from source, unit tests, signoff run on both configurations

`make check` is what CI runs (`.ci/run`). It builds the control logic from its SystemVerilog with
Yosys, writes the stimulus and the macro netlist, runs the tests under tests/, prints
signoff/pending, and runs `signoff run` whole on signoff/arasnap.toml and
signoff/arasnap_slice.toml. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means
that every failing item is on the pending list.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; runs the benches at every corner and judges each row |
| ngspice (45) | every simulation, with the kit's OSDI PSP models |
| Yosys (with read_slang) | synthesis of the control logic to the kit's standard cells |
| Python 3 with numpy, scipy and pytest | margin extraction, pattern vectors and checker, tests |
| IHP SG13G2 kit under `PDK_ROOT` | sg13_lv devices and standard cells |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; cells/arasnap.sp is typed out by cells/arasnap_gen.py |
| rtl/, synth/ | control logic and its synthesis script |
| benches/ | ngspice decks of the pattern, offset, leakage and power benches |
| arasnap/ | margin extraction (rnm, wm), loop opening, pattern vectors and checker |
| layout/ | the slice's layout script (kit PCells, `make layout`) and the script of doc/slice_layout.png |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests; tests/cases holds inputs written here |
