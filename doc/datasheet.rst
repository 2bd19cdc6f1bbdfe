Arasnap datasheet
=================

Arasnap is a 256-bit single-port synchronous SRAM macro for IHP SG13G2, built from sg13_lv
devices. It holds 32 words of 8 bits in a 16 by 16 array of 6T cells, with a 2:1 column mux in
front of 8 latch-type sense amplifiers. An access starts at the rising edge of CLK. A read puts
the addressed word on Q within the same cycle, and a write stores D in the same cycle. The macro
runs at 50 MHz from one supply of 1.08 to 1.32 V between -40 and 85 C, with no trim.

Bit b of a word is stored in column 2b + A[0], and A[4:1] selects the row. Cell (15, 15) sits at
the far end of both its bitlines and its wordline, so it is the slowest cell to read, and the
read, write and write-margin benches work on it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Every access starts at its rising edge. Held low in standby.
   * - RST_N
     - input
     - Asynchronous, active low. Clears the control registers and the output latches, and keeps
       every wordline low.
   * - CE
     - input
     - Memory enable, sampled at the rising edge of CLK.
   * - WE
     - input
     - 1 writes and 0 reads, sampled at the rising edge of CLK.
   * - A[4:0]
     - input
     - Word address. A[4:1] selects the row and A[0] the column of each pair.
   * - D[7:0]
     - input
     - Write data, sampled at the rising edge of CLK.
   * - Q[7:0]
     - output
     - Read data, held until the next read. 0 after reset.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply VDD
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 85 C, 27 C typical
   * - Process corners simulated
     - tt, ss, ff, sf and fs of the PDK's sg13_lv models
   * - Clock
     - 50 MHz (20 ns period), high for half the period
   * - Inputs, as the pattern and power benches drive them
     - 200 ohm source, 100 ps edges. The power bench settles them 5 ns before the rising edge of
       CLK and holds them for the whole cycle. The pattern bench changes them 0.5 ns after CLK
       falls, which gives 9.5 ns of set-up and 10.5 ns of hold.
   * - Load on each Q, in the pattern, power and read benches
     - 11.6 fF (a kit flip-flop's D input and 10 fF of wire)
   * - Trim
     - none; every offset is untrimmed

The set-up and hold times of the input registers are those of the kit's ``sg13g2_dfrbpq_1``
flip-flop, which we have not characterised inside the macro. The power bench keeps 5 ns of
set-up and the pattern bench 9.5 ns, so a set-up shorter than 5 ns has not been simulated.

Operation
---------

The rising edge of CLK loads CE, WE, A and D into the control registers. If CE was high, the
precharge is released and a delay line raises the wordline enable once the registered row
address has passed the predecoders. Only the selected wordline rises, so it carries no address
glitch.

On a read, each cell of the selected row pulls one bitline of its column down. The selected mux
leg passes the pair to the sense amplifier's data lines DL and DLB. SAE comes from a replica: a
wordline driven and loaded like a row turns on two copies of the cell's read stack on a replica
bitline with a column's junctions and wire, so SAE follows the cell's current and fires once the
data lines have split far enough at the weakest corner. SAE closes the selected mux leg in each unit and
drops the wordline at once, and the first tail of the latch fires only once the leg is off, so
the latch's kickback stays off the bitlines and the bitline swing stays small. The leg stays
closed until the next clock edge, when the leg that the new address selects opens before its
wordline rises. The latch
resolves, and the output latch updates Q (the README gives the differential at SAE and the time
from SAE to Q at each corner). SAE stays high until CLK falls.

On a write, the write driver pulls DL or DLB to ground through the selected mux leg, and the
wordline stays high until CLK falls. SAE does not fire, so Q keeps the last word read. When CLK
falls, the wordline and the write driver turn off first, and then every bitline and data line is
precharged and equalised for the low half of the cycle. A cycle with CE low leaves the array
precharged and Q unchanged.

With CLK held low the macro is in standby, with every wordline low and the bitlines precharged.
RST_N low forces Q to 0 and keeps the wordlines low, so the macro powers up quietly whatever state
the supply ramp leaves in the cells.

The diagram shows a write of word D0 to address A0 followed by a read of the same address, at
about 0.5 ns a character. The inputs change 5 ns before each rising edge, as in the power
bench. The timing table gives the delays.

::

                            |<--------------- 20 ns --------------->|<--------------- 20 ns --------------->|
    CLK       ______________/'''''''''''''''''''\___________________/'''''''''''''''''''\___________________/'''
    CE WE A D ====X===== write A0, D0 ====================X====== read A0 ========================X=============
    PCH_N     ______________/'''''''''''''''''''''\_________________/'''''''''''''''''''''\_____________________
    WL        ________________/''''''''''''''''''\____________________/''\______________________________________
    WEN       ________________/''''''''''''''''''\______________________________________________________________
    SAE       __________________________________________________________/''''''''''''''''\______________________
    Q         ========== last word read ====================================X=== D0 ============================

.. list-table:: Read timing of cell (15, 15) after a change of column, read bench
   :header-rows: 1
   :widths: 46 18 18 18

   * - Delay
     - ss, 1.08 V, 85 C
     - ff, 1.32 V, -40 C
     - limit
   * - far end of wordline 15 rising to SAE rising
     - 0.547 ns
     - 0.214 ns
     -
   * - SAE rising to Q
     - 1.35 ns
     - 0.53 ns
     -
   * - CLK rising to Q
     - 3.56 ns
     - 1.46 ns
     - 5 ns

The two columns are the slowest and the fastest of the read bench's twelve corner points
(``benches/read.sp``, CI run of 0bed284), and each delay runs between crossings of VDD/2. The
pattern run's slowest read takes 3.64 ns at ss, 1.08 V, 85 C (CI run of fb52015).

.. figure:: read_differential.png
   :alt: CLK, wordline 15 and SAE above, and the bitline and data-line differentials below

   A read on the earlier slice, before every bit had the column-pair unit and before the replica
   bitline, at sf, 1.08 V, 85 C (read bench, plots run). The grey band is the window of
   120 to 400 mV that SAE must fire in. The bench prints figures only, so ``doc/plots.py`` reruns
   that run's deck with its saved nodes written out, and checks that the rerun gives the same
   differential at SAE (171.4 mV).

Results
-------

Every figure comes from transistor simulation in ngspice with the PDK's corner models. Each bit's
column periphery is one drawn column-pair unit (precharge and mux leg of both columns, write
driver, sense amplifier, output latch and Q driver). "Extracted" means that the bench's macro runs
every bit from the unit's extraction, bits 0 to 6 as the unit itself and bit 7 inside the drawn
slice, which is column 15's 16 cells over the unit. The other columns' cells are schematics, so no
coupling from the neighbouring column is extracted. "Schematic" means the hand-written netlists of
the blocks that the bench reaches, and rows marked model come from the error-budget model, whose
transistor read is the read bench's deck. ``signoff sim`` and ``signoff run`` report "met on the
schematic" for several rows whose benches reach the extracted unit and slice, so the netlist column
gives what the bench's deck held, as the README records it. The limits are the specification's,
except the rows marked as our own. The runs are named in the next section.

.. list-table::
   :header-rows: 1
   :widths: 26 13 16 20 12 13

   * - Figure
     - Limit
     - Worst
     - Where
     - Netlist
     - Run
   * - bit errors, checkerboard and inverse at 50 MHz
     - 0 bits
     - 0
     - tt, 1.2 V, 27 C; every corner at 1.08 V, -40 and 85 C; ff, 1.32 V, -40 and 85 C
     - extracted
     - CI of fb52015
   * - read access, clock to Q, slowest read of the pattern
     - at most 5 ns
     - 3.64 ns
     - ss, 1.08 V, 85 C
     - extracted
     - CI of fb52015
   * - read noise margin, mean minus 3 sigma of 30 samples
     - at least 50 mV
     - 142.3 mV
     - ff, 1.08 V, 85 C
     - schematic cell
     - CI of 0bed284
   * - write margin through the write path, smaller lobe
     - at least 200 mV
     - 325.7 mV
     - sf, 1.08 V, -40 C
     - extracted
     - CI of 0bed284
   * - sense amplifier offset sigma, 30 samples
     - at most 12 mV
     - 7.91 mV
     - tt, 1.2 V, 27 C, the only corner that CI runs
     - extracted
     - CI of 0bed284
   * - standby leakage a bit
     - at most 5 nA at ff, 1.32 V, 85 C
     - 1.72 nA
     - ff, 1.32 V, 85 C
     - schematic cell and precharge
     - CI of 0bed284
   * - read power at 50 MHz
     - at most 0.3 mW at tt, 1.2 V, 27 C
     - 0.2860 mW
     - tt, 1.2 V, 27 C
     - extracted
     - CI of 0bed284
   * - data-line differential at SAE (our own row)
     - 120 to 400 mV
     - 233.5 mV lowest, 311.2 mV highest
     - sf, 1.08 V, 85 C; ff, 1.32 V, -40 C
     - extracted
     - CI of 0bed284
   * - write margin at 1.32 V (our own row)
     - at least 200 mV
     - 454.6 mV
     - ff, 1.32 V, 85 C
     - extracted
     - CI of 0bed284
   * - sense amplifier offset with no mismatch (our own row)
     - within 0.5 mV
     - -1.76 mV, not met
     - ff, 1.32 V, 85 C
     - extracted unit
     - CI of 0bed284
   * - unit, tile of eight and slice, DRC and LVS
     - clean
     - 0 DRC errors, LVS match
     - the drawn unit, tile and slice
     - drawn
     - CI of 0bed284
   * - bitline differential at SAE predicted by the model
     -
     - 292.9 mV
     - sf, 1.08 V, -40 C
     - model
     - CI of 0bed284
   * - model against transistors, bitline differential at SAE
     - at most 15 %
     - 2.25 %
     - tt, 1.2 V, 27 C
     - model and extracted
     - CI of 0bed284
   * - failure rate a bit, at each corner's own supply and temperature
     -
     - 2.3e-32
     - sf, 1.08 V, -40 C
     - model
     - CI of 0bed284
   * - logic bench, failures
     - 0
     - 0
     - zero-delay Icarus simulation
     - RTL and gate netlist
     - CI of 0bed284
   * - reset test, unknown outputs
     - 0
     - 0
     - zero-delay Icarus simulation
     - RTL and gate netlist
     - CI of 0bed284
   * - OpenROAD flow, route violations
     - 0
     - 0
     -
     - routed logic
     - CI of 0bed284
   * - OpenROAD flow, setup and hold slack with 5 % derate
     - no negative slack
     - setup 0.0244 ns, hold 0.0915 ns
     - slow and fast Liberty corners
     - routed logic
     - CI of 0bed284

The power bench reads addresses 30 and 31 in turn, so every read changes column. The offset
sigma was also run by hand at the other corners with 30 samples, on 391324a, whose amplifier
differs from today's only in the strap order of the local selects. It gave 7.03 mV at ss,
1.08 V, -40 C, 6.66 mV at sf, 1.08 V, -40 C, 9.12 mV at fs, 1.08 V, 85 C and 9.28 mV at ff,
1.32 V, 85 C. With no trim, the offset with no mismatch (our own row above) shifts the mean of
these samples, and it stays on the pending list until the amplifier's latch and release band is
redrawn.

At each corner point the read bench gives these data-line differentials at SAE and read access
times (CI run of 0bed284). It writes 1 into bit 7 of address 31 and reads address 30 and then
address 31, so both reads change column. Its figures are those of the read of cell (15, 15)
against 15 cells holding the opposing data, with column 14's row-15 cell set so that BL14 falls
beside DL, and the differential is taken at DL when SAE crosses VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - at SAE, -40 C
     - at SAE, 85 C
     - access, -40 C
     - access, 85 C
   * - ss, 1.08 V
     - 267.2 mV
     - 263.5 mV
     - 3.23 ns
     - 3.56 ns
   * - sf, 1.08 V
     - 244.2 mV
     - 233.5 mV
     - 2.61 ns
     - 2.89 ns
   * - tt, 1.08 V
     - 268.2 mV
     - 261.2 mV
     - 2.59 ns
     - 2.87 ns
   * - fs, 1.08 V
     - 295.2 mV
     - 291.8 mV
     - 2.59 ns
     - 2.88 ns
   * - ff, 1.08 V
     - 269.5 mV
     - 258.5 mV
     - 2.09 ns
     - 2.35 ns
   * - ff, 1.32 V
     - 311.2 mV
     - 306.2 mV
     - 1.46 ns
     - 1.76 ns

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - What was run
   * - CI of 0bed284
     - ``.ci/run`` (``make check``) on a clean clone of 0bed284 with an empty HOME, which runs
       ``signoff run`` whole on signoff/arasnap.toml, signoff/arasnap_slice.toml and
       signoff/arasnap_unit.toml, as recorded in the README. Its pattern bench was at ngspice's
       default charge tolerance, and its pattern run at tt, 1.08 V, -40 C stopped on a timestep,
       so it ended SIGNOFF FAIL for signoff/arasnap.toml. It ended SIGNOFF PASS for the slice and
       SIGNOFF OPEN for the unit, whose offset with no mismatch is on the pending list.
   * - CI of fb52015
     - the same on a clean clone of fb52015, which differs from 0bed284 only in the pattern
       bench's charge tolerance of 1e-15 C. Its 13 gating pattern points all gave 0 errors. The
       README gives no verdict of this run, since it had not ended when the README was written.
   * - plots
     - the simulations of ``make plots``, run on c594a1b, the earlier slice:
       ``signoff sim signoff/arasnap.toml read`` at every corner point of its rows, ``rnm`` at
       ff models, 1.08 V, 85 C with 30 samples, ``wm`` at sf, 1.08 V, -40 C, and ``offset`` at
       tt with 30 samples, each with ``--out build/plots/BENCH``, and ``read``, ``rnm``, ``wm``
       and ``leakage`` at tt, 1.2 V, 27 C with 30 samples, whose figures ``doc/plots.py``
       prints.
   * - records
     - ``make records`` on the earlier slice: the model over 0.9 to 1.32 V and -40 to 85 C at
       every corner (the document "Model records").

Plots
-----

``make plots`` runs the simulations above and then ``doc/plots.py``, which draws each plot from
those runs' output. It is not part of CI.

.. figure:: butterfly_hold_read.png
   :alt: hold and read butterflies with their largest squares

   Hold and read butterflies of the cell at its worst corner for the read margin (ff models,
   1.08 V, 85 C), for the sample of 30 with the smallest read margin, schematic cell, plots
   run. The curves are the two inverters, swept in Seevinck's rotated coordinates and drawn back
   in the plane of V(QB) and V(Q). The squares are the largest that fit in each lobe, and the
   smaller lobe is the margin. The cell is the same in today's macro, whose CI run of 0bed284
   gives the same 142.3 mV.

.. figure:: butterfly_write.png
   :alt: write curves of both directions with the narrowest gap drawn

   Write curves of cell 15 of the earlier slice, written through its mux leg and write driver,
   at the worst corner for the write margin (sf, 1.08 V, -40 C), plots run. The dotted curves
   are the same cell's read butterfly. A write removes the old state's lobe, and the square is the
   narrowest gap left where it was. That gap lies partly beyond the rails, where the open-loop
   sweep drives an inverter's input.

.. figure:: read_access.png
   :alt: read access at each corner, 1.08 and 1.32 V, -40 and 85 C

   Read access of the read bench on the earlier slice, before the column-pair unit, at every
   corner point (plots run). The corner table under Results gives today's figures.

.. figure:: offset.png
   :alt: histogram of the sense amplifier offset over 30 samples

   Sense amplifier input offset, referred to the bitlines, over the offset bench's 30 fixed-seed
   mismatch samples at tt, 1.2 V, 27 C, on the earlier slice, whose sense amplifier was 16.30 um
   wide (plots run). The curve is the normal distribution of the same mean and sigma.

.. figure:: failure_rate.png
   :alt: failure rate a bit against supply at every corner and temperature

   Failure rate a bit from the error-budget model over supply, at every corner and -40, 27 and
   85 C, from the records run on the earlier slice. Every margin lies 6 sigma or more out at
   0.9 V and far more at 1.08 V and above, so these are Gaussian extrapolations of linearised
   sigmas. They rank the corners and
   supplies and are not checked by any sample run.

.. figure:: slice_layout.png
   :alt: layout of the drawn slice
   :height: 500px

   The drawn slice, column 15's 16 cells over the column-pair unit: 10.48 x 131.96 um, bitcells
   on a pitch of 5.24 x 2.16 um, measured on the GDS of ``make layout`` at 95108d2. The picture
   is drawn by ``layout/plot_slice.py``.
