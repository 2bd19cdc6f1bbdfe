Control logic
=============

The control logic (rtl/arasnap_ctrl.sv) holds the macro's input registers. At the rising edge
of CLK it loads A and D and decodes CE and WE into two strobes, so the timing block and the row
decoder see nothing but flip-flop outputs. RST_N clears every register at once, which keeps RD
and WR low and so the wordlines and write drivers off.

.. list-table::
   :header-rows: 1

   * - Output
     - Register input
     - Goes to
   * - RD
     - CE and not WE
     - timing block (access, precharge, SAE)
   * - WR
     - CE and WE
     - timing block (access, precharge, WEN)
   * - CA
     - A[0]
     - leg selects
   * - RA[3:0]
     - A[4:1]
     - row decoder predecoders
   * - WD[7:0]
     - D[7:0]
     - write drivers

Nothing was added to it for this work. The operation of the macro asks the logic for exactly
these registers and the decode, and everything else (precharge, WLEN, SAE, WEN, the output
latches and their reset) is in the analog blocks.

rtl/arasnap.sv is a behavioural view of the whole macro for users, with the ports of the macro.
A write stores D at the rising edge, a read puts the word on Q after that edge, Q holds between
reads and during writes, and RST_N clears Q asynchronously and blocks any access while it is
low. The stored words survive a reset, as the cells do. It synthesises with Yosys.

Testbench and reset test
------------------------

benches/logic/arasnap_ctrl_tb.sv runs the control logic with a model of everything behind it
(benches/logic/arasnap_core_model.sv). That model takes RD, WR, CA, RA and WD at a tap 0.8 ns
after the rising edge, as the timing block does, and stores bits in a 16 x 16 array with bit b
of a word in column 2b + CA, so a wrong column or row shows. Every cycle the bench compares RD,
WR, the address, WD and Q with its own scoreboard, and the behavioural macro's Q as well. The
directed part writes and reads every address, runs the checkerboard and its inverse with each
read after one of the opposite value, reads row 14 and then row 15 with opposite data, reads
straight after writes, holds CE low with WE high, checks that writes hold Q, and resets in the
middle. Three random runs of 3,000 cycles (seeds 11, 2027 and 40961) follow, with a reset of one
to three cycles in about one cycle of a hundred, asserted and released in the low half of the
clock.

benches/logic/arasnap_reset_tb.sv starts with every input unknown, pulls RST_N low, clocks twice
with the inputs still unknown and then idles, writes and reads. It counts every unknown bit of
RD, WR, CA, RA, WD, Q and the behavioural macro's Q at each check.

``python3 -m arasnap.logic`` (the ``logic`` bench, ``make logic``) runs both on the RTL and on
the synthesised gate netlist (build/arasnap_ctrl_synth.v, written by the same Yosys run as the
SPICE netlist that the macro simulates) with the kit's Verilog cell models. Icarus stops on the
edge-sensitive ``ifnone`` paths of some kit cells, so the command copies out only the models of
the cells in use. It prints ``failures`` and ``unknown_outputs`` summed over both netlists and
fails when a compile or a simulation fails or a count is missing.

From ``signoff sim signoff/arasnap.toml logic --corner tt_1p20V_27C``: 0 failures over 9,419
checks a netlist and 0 unknown outputs, on both netlists. With the planted fault
(tests/faults/logic_write_without_ce.patch applied by hand and ``make ctrl``) the same command
gave 12,336 failures.

Flow
----

``python3 -m arasnap.flow`` (the ``flow`` bench, ``make flow``) runs the kit's stock OpenROAD
flow on the RTL in build/flow with flow/config.mk and flow/constraint.sdc, on two cores with
the detailed router's seed fixed, and then times 6_final.odb with its SPEF at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with the 5 % derate of the SDC. The
settings follow the kit's known traps: both corners repaired, a clock-tree cluster of 8, tracks
on the cell grid, and no decap among the fillers. The stock power grid needs a core of about
55 um, so the die is fixed at 96 x 96 um.

The clock runs at 50 MHz. Inputs have 4 ns of input delay. The outputs carry the budget below.

Output budget from the WLEN tap
-------------------------------

The WLEN tap is timed from the macro's CLK pin, while RA passes through our clock tree, a
flip-flop and the predecoders. WLEN must reach the final NAND gates after the last predecoder
output has settled. We measured both on transistors with benches/wlen_tap.sp: the control
logic, the timing block and the row decoder, with the row loads and the timing outputs' loads,
reading addresses 0, 31, 0, 29 and 31 so that the row address flips all four bits both ways and
goes from row 14 to row 15. ``python3 -m arasnap.wlen_tap`` runs it at the five corners, 1.08
and 1.32 V, -40 and 85 C, and takes each edge's last crossing of VDD/2 by a predecoder output and
the first rising crossing by WLEN.

.. list-table::
   :header-rows: 1

   * - Control logic
     - Smallest margin
     - Where
     - Largest margin
     - CLK to RA, ss 1.08 V -40 C
     - CLK to RA, ff 1.32 V -40 C
   * - synthesised
     - 0.265 ns
     - fs, 1.32 V, -40 C, row 0 to 15
     - 0.752 ns (ss, 1.08 V, 85 C)
     - 0.298 ns
     - 0.128 ns
   * - routed (build/flow, wire loads from the SPEF)
     - 0.132 ns
     - fs, 1.08 V, -40 C, row 0 to 15
     - 0.536 ns (ss, 1.08 V, 85 C)
     - 0.512 ns
     -

The synthesised row is from a run of the column-pair unit's timing block, with the deck's timing
instance on its ports (SEL0 and SEL1, no SELB) in a scratch copy, because benches/wlen_tap.sp
still places the earlier timing block. The routed row is from the earlier timing block and was
not repeated.

The flow judges each Liberty corner against its own budget, which is the synthesised netlist's
clock-to-output delay at that corner (ideal clock, 10 fF, from OpenSTA) plus a WLEN margin from
the tap.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock to output
     - WLEN margin
     - Budget
   * - slow (1.08 V, 125 C)
     - 0.272 ns
     - 0.361 ns
     - 0.63 ns
   * - fast (1.32 V, -40 C)
     - 0.116 ns
     - 0.268 ns
     - 0.38 ns

At the slow corner the margin covers every point of the tap. Each point's smallest margin is
scaled to ss, 1.08 V, -40 C by the ratio of the clock-to-RA delays, and the smallest result is
taken (0.292 ns at fs, 1.08 V, -40 C becomes 0.361 ns). At the fast corner we take the margin at
ff, 1.32 V, -40 C, where the fast Liberty sits. The fast check catches an output whose routed
delay does not shrink with the cells, such as a wire-loaded net, which the slow check can hide.
Both budgets are rounded down and sit in flow/constraint.sdc. The flow's own sessions load both
corners at once and repair against the slow budget, so arasnap/flow.py times the routed design
once a corner, in separate OpenSTA sessions, each with its own budget. A routed netlist that
uses up more than the measured margin fails flow_setup_slack.

Two changes were needed to meet the budget (the design failures, "Routed control logic late for
the WLEN tap"): the outputs leave their flip-flops without port buffers, and the clock tree is
built from sg13g2_buf_8. From ``make flow`` (``python3 -m arasnap.flow``, two cores): 0 route
violations, setup slack 0.0244 ns at the slow corner and 0.1034 ns at the fast one, and hold
slack 0.2606 and 0.0915 ns. The flow took 60 s of wall time and 70 s of CPU, with other
simulations sharing the machine. Held to the earlier single budget of 0.64 ns, the same routed
design would have had 0.36 ns of setup slack at the fast corner, which could hardly fail.

Routed timing
-------------

synth/ctrl_routed_spice.py turns the routed netlist (6_final.v, with its clock buffers and hold
buffers) into a SPICE subcircuit of kit cells, as synth/ctrl_spice.py does for the synthesised
one, and adds each net's total capacitance from the flow's SPEF as one capacitor to ground. Wire
resistance is left out. The routed margins in the table above come from that netlist
(``make wlen-tap CTRL=build/arasnap_ctrl_routed.sp``).

benches/routed_read.sp runs the whole macro (cells/arasnap.sp with the schematic slice, not its
extraction) with the routed control logic. It writes 0x80 to address 29 (row 14) and 0x7F to
address 31 (row 15), then reads 29, 31 and 29, so column 15 reads 1, 0 and 1.
``python3 -m arasnap.routed_read`` runs it at ss, 1.08 V, -40 and 85 C.

Both temperatures read every word right. The WLEN margin in the whole macro is taken the same
way as in the short deck.

.. list-table::
   :header-rows: 1

   * - Read
     - ss, 1.08 V, -40 C
     - ss, 1.08 V, 85 C
   * - address 29 after 31 (row 15 to 14), first
     - 0.275 ns, Q7 = 1.080 V, right
     - 0.524 ns, Q7 = 1.080 V, right
   * - address 31 after 29 (row 14 to 15)
     - 0.252 ns, Q7 = 0.000 V, right
     - 0.502 ns, Q7 = 0.000 V, right
   * - address 29 after 31 (row 15 to 14), second
     - 0.268 ns, Q7 = 1.080 V, right
     - 0.519 ns, Q7 = 1.080 V, right

These runs load only the kit's PSP model (psp103.osdi), since no device of ours uses the NQS
variant, and take the slice's schematic. They are records made once outside CI and are not
repeated by the sign-off.
