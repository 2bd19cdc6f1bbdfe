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

Every figure below is from the schematic (no layout is drawn yet), simulated on transistors in
ngspice with the kit's corner models.

The table of results is filled from the CI run of `signoff run` on both configurations.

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
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests; tests/cases holds inputs written here |
