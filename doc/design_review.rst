Design review
=============

The plan was checked against the specification before design work started, by working concrete
cases through it by hand and keeping only faults that a case could show. Every finding below was
fixed in the plan before the circuits were designed. The last column names the test or run that
covers the fix, or says that its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pattern run was costed at 5 to 36 CPU minutes a run, 22 runs, so CI would take about an
       hour and a long run would time out.
     - high
     - 14 pattern runs (1.08 V at every corner and both temperatures, 1.32 V at the fast corner,
       typical, 0.9 V). Wordline and bitline loads are lumped to one kit device a side, the delay
       line has a few slow stages, and no planted fault aims at a pattern row.
     - CPU time of one pattern run at typical, in the README; the total time of the CI run.
   * - The model took the development time from the timing block alone, missing the final NAND
       and wordline driver (12 to 25 % of it), and assumed a constant read current, so it would
       over-predict the bitline differential by more than 15 %.
     - high
     - The development time runs from the far-end wordline of row 15 to SAE, from a run of timing,
       decoder and a loaded wordline, and the model integrates the read current as a function of
       bitline voltage.
     - Not built yet (model). Listed in signoff/pending.
   * - Under kind models no DRC or LVS runs, so a crossed bitline pair or a spacing error in the
       slice layout would pass unseen.
     - high
     - A second configuration of kind analog holds the slice with its layout and the write-margin
       row on the slice alone.
     - signoff/arasnap_slice.toml in CI. The layout itself is not drawn yet and is listed in
       signoff/pending.
   * - A bench whose listed cell is the macro does not hold the slice, so every row naming the
       slice would fail.
     - high
     - Only leaf blocks are listed as cells. The column and the macro are pulled in by the decks.
     - Every pattern row reports the slice as held.
   * - RST_N reached only the control registers, so Q could power up at any level.
     - medium
     - RST_N clears every output latch. The pattern bench checks that Q is 0 after reset and
       before the first read.
     - Reset check of the pattern bench (counted as bit errors).
   * - With one mux leg only, benches on the slice would miss the second leg's junctions on the
       data lines.
     - medium
     - The slice holds column 14's mux leg as a load, its bitline side brought out as ports.
     - Offset and write-margin benches on the slice.
   * - The read-power budget of 0.1 mW had no margin, and a bench reading rows 0 to 14 would
       discharge one column of 16 and under-report.
     - medium
     - Budget 0.15 mW, and the power bench reads row 15 (addresses 30 and 31 in turn, checkerboard
       data).
     - Power bench.
   * - A leakage bench that starts from the operating point can leave cells metastable, and a
       half-rail cell draws microamps.
     - medium
     - The leakage bench sets every cell to a full-rail state, checks it, and takes the current
       from a transient.
     - Leakage bench state check.

Second review
-------------

A second reading of the plan found one more case. It was checked against the synthesised control
logic and the timing block at every corner before the macro was assembled.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - WLEN is timed against the synthesised control logic. After routing, clock-tree and port
       buffers could make the row address 0.4 ns later than the WLEN tap allows at ss, 1.08 V.
       A read of row 14 followed by a read of row 15 with opposite data in the same column would
       then open row 14 first and develop the wrong sign.
     - high
     - The WLEN tap sits 0.40 to 0.76 ns after the last predecoder output settles over the five
       corners and both supply ends (0.40 ns at ss, 1.32 V, -40 C), measured on the synthesised
       netlist. The pattern reads address 29 (row 14) just before address 31 (row 15), whose
       column-15 bits are opposite. Simulating the routed netlist and holding ctrl's
       clock-to-output delay to the tap in the flow come with the flow.
     - Pattern bench (row 14 then row 15). The routed case is not built yet and is listed in
       signoff/pending as ctrl_routed_timing.
