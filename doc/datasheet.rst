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

.. list-table:: Read timing, cell (15, 15) after a write of the opposite data
   :header-rows: 1
   :widths: 46 18 18 18

   * - Delay from CLK rising (50 %)
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 85 C
     - limit
   * - to the far end of wordline 15 rising
     - 0.90 ns
     - 1.43 ns
     -
   * - to SAE rising
     - 1.13 ns
     - 1.79 ns
     -
   * - to Q (read bench)
     - 2.47 ns
     - 3.91 ns
     - 5 ns

Both columns come from the read bench (``benches/read.sp``) on the extracted slice, in the runs
named "typical" and "corners" below. The pattern run gives 3.90 ns at ss, 1.08 V, 85 C for its
slowest read (CI run).

.. figure:: read_differential.png
   :alt: CLK, wordline 15 and SAE above, and the bitline and data-line differentials below

   The read at the weakest corner (sf, 1.08 V, 85 C, read bench, extracted slice, corners run).
   The grey band is the window of 120 to 400 mV that SAE must fire in. The bench prints figures
   only, so ``doc/plots.py`` reruns that run's deck with its saved nodes written out, and checks
   that the rerun gives the same differential at SAE (171.4 mV).

Results
-------

The tables, plots and timing figures of this datasheet were made on the earlier drawn slice, whose
sense amplifier was 16.30 um wide, and have not been rerun since every bit was given the drawn
column-pair unit and its redesigned amplifier (``make plots`` was not run). The README's Results
hold the figures of the macro as it now stands, each with its run.

Every figure comes from transistor simulation in ngspice with the PDK's corner models. "Extracted"
means that the drawn slice (column 15 with its 16 cells, precharge, both mux legs, write driver
and sense amplifier) is simulated from its extraction, inside the whole macro where the bench
runs the macro. "Schematic" means the hand-written netlists of the blocks that the bench reaches.
Rows marked model come from the error-budget model, whose transistor read is the read bench's deck. The report of ``signoff sim`` and ``signoff run`` says
"met on the schematic" for several rows whose benches reach the extracted slice. The netlist
column gives what the bench's deck held. For the read, write-margin, offset and leakage runs made
here it was read from each run folder's ``cells.spice`` (the slice's flat extraction, or only the
schematic cell and precharge for leakage), and for the pattern and power rows it is as the README
records it. The limits are the specification's, except the rows
marked as our own, which hold the sense timing and the crossings of the corners. The typical
column is at tt, 1.2 V, 27 C. The runs are named in the next section.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 17 11 15

   * - Figure
     - Limit
     - Typical
     - Worst
     - Where (worst)
     - Netlist
     - Run
   * - bit errors, checkerboard and inverse at 50 MHz
     - 0 bits
     - 0
     - 0
     - every corner at 1.08 V, -40 and 85 C; ff, 1.32 V, -40 and 85 C
     - extracted
     - CI
   * - read access, clock to Q, slowest read of the pattern
     - at most 5 ns
     - 2.47 ns (read bench)
     - 3.90 ns
     - ss, 1.08 V, 85 C
     - extracted
     - CI; typical from typical
   * - read noise margin, mean minus 3 sigma of 30 samples
     - at least 50 mV
     - 199.4 mV
     - 142.3 mV
     - ff, 1.08 V, 85 C
     - schematic cell
     - CI, typical
   * - write margin through the write path, smaller lobe
     - at least 200 mV
     - 446.6 mV
     - 325.7 mV
     - sf, 1.08 V, -40 C
     - extracted
     - CI, typical
   * - sense amplifier offset sigma, 30 samples
     - at most 12 mV
     - 6.24 mV
     - 8.95 mV
     - ff, 1.32 V, 85 C
     - extracted
     - CI; worst from offset-ff
   * - standby leakage a bit
     - at most 5 nA at ff, 1.32 V, 85 C
     - 0.028 nA
     - 1.72 nA
     - ff, 1.32 V, 85 C
     - schematic cell and precharge
     - CI, typical
   * - read power at 50 MHz
     - at most 0.3 mW at tt, 1.2 V, 27 C
     - 0.216 mW
     - (typical only)
     - tt, 1.2 V, 27 C
     - extracted
     - CI
   * - data-line differential at SAE (our own row)
     - 120 to 400 mV
     - 212.9 mV
     - 171.4 mV lowest, 251.4 mV highest
     - sf, 1.08 V, 85 C; ff, 1.32 V, -40 C
     - extracted
     - CI, corners, typical
   * - write margin at 1.32 V (our own row)
     - at least 200 mV
     -
     - 454.6 mV
     - ff, 1.32 V, -40 and 85 C
     - extracted
     - CI
   * - bit errors at 0.9 V (stretch, gates nothing)
     - 0 bits
     - 0, access 4.63 ns
     -
     - tt, 0.9 V, 27 C
     - extracted
     - CI
   * - slice DRC and LVS
     - clean
     - 0 DRC errors, LVS match
     -
     - the drawn slice
     - drawn
     - CI
   * - differential at SAE predicted by the model
     -
     - 214.5 mV
     - 172.0 mV
     - sf, 1.08 V, -40 C
     - model
     - model
   * - model against transistors, differential at SAE
     - at most 15 %
     - 0.75 %
     - 0.80 %
     - ff, 1.32 V, 85 C
     - model and extracted
     - model
   * - failure rate a bit, at each corner's own supply and temperature
     -
     - 3.5e-67
     - 2.3e-32
     - sf, 1.08 V, -40 C
     - model
     - model
   * - logic bench, failures
     - 0
     - 0
     -
     - zero-delay Icarus simulation
     - RTL and gate netlist
     - logic
   * - reset test, unknown outputs
     - 0
     - 0
     -
     - zero-delay Icarus simulation
     - RTL and gate netlist
     - logic
   * - OpenROAD flow, route violations
     - 0
     - 0
     -
     -
     - routed logic
     - flow
   * - OpenROAD flow, setup and hold slack with 5 % derate
     - no negative slack
     -
     - setup 0.033 ns, hold 0.091 ns
     - slow and fast Liberty corners
     - routed logic
     - flow

The read bench sets the row-15 cell of column 14, which shares the data lines through its off
leg, to the state whose falling bitline couples against the read. The differentials below are
with it, and they are lower than those of the earlier read bench, most at ff (200 against
237 mV at 1.08 V). The hold margin, which has no limit, is at least 365.4 mV over the 30 samples
at ff, 1.08 V, 85 C. At each
corner point the read bench gives these differentials at SAE and read access times (corners
run):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - at SAE, -40 C
     - at SAE, 85 C
     - access, -40 C
     - access, 85 C
   * - ss, 1.08 V
     - 172.6 mV
     - 176.4 mV
     - 3.50 ns
     - 3.91 ns
   * - sf, 1.08 V
     - 171.6 mV
     - 171.4 mV
     - 2.89 ns
     - 3.23 ns
   * - tt, 1.08 V
     - 186.0 mV
     - 188.4 mV
     - 2.85 ns
     - 3.19 ns
   * - fs, 1.08 V
     - 201.7 mV
     - 207.3 mV
     - 2.83 ns
     - 3.18 ns
   * - ff, 1.08 V
     - 200.2 mV
     - 199.0 mV
     - 2.33 ns
     - 2.65 ns
   * - ff, 1.32 V
     - 251.4 mV
     - 247.8 mV
     - 1.64 ns
     - 2.00 ns

At tt, 1.2 V, 27 C the typical run also drew 30 mismatch samples of the read, write-margin and
leakage benches. Over them the differential at SAE spans 184.9 to 254.5 mV, the read access 2.43
to 2.54 ns and the write margin 406.6 to 459.7 mV, and every read returned the right data. The
offset's 30 samples at tt have a mean of 5.24 mV besides their 6.24 mV sigma (corners run).

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - CI
     - ``.ci/run`` (``make check``) on a clean clone of 63e9850, which runs ``signoff run`` whole
       on signoff/arasnap.toml and on signoff/arasnap_slice.toml (SIGNOFF PASS for both), as
       recorded in the README. The model, logic and flow figures of the results table are
       the same in this run as in the model, logic and flow runs below.
   * - corners
     - the simulations of ``make plots``, run on c594a1b:
       ``signoff sim signoff/arasnap.toml read`` at every corner point of its rows, ``rnm`` at
       ff models, 1.08 V, 85 C with 30 samples, ``wm`` at sf, 1.08 V, -40 C, and ``offset`` at
       tt with 30 samples, each with ``--out build/plots/BENCH``.
   * - typical
     - also part of ``make plots``: ``signoff sim signoff/arasnap.toml read rnm wm leakage --corner
       tt_1p20V_27C --at vdd=1.2 --at temp=27 --samples 30``.
   * - offset-ff
     - ``signoff sim signoff/arasnap.toml offset --corner ff_1p32V_85C --samples 30`` on 95c391a.
   * - model
     - ``signoff sim signoff/arasnap.toml model --corner NAME`` at each corner's own supply and
       temperature, on a tree whose circuits and benches are those of c594a1b. The failure-rate
       plot is from ``make records`` (the model over 0.9 to 1.32 V and -40 to 85 C at every
       corner, doc/model_records.rst).
   * - logic
     - ``signoff sim signoff/arasnap.toml logic --corner tt_1p20V_27C`` on 79e91f4: the
       self-checking testbench (directed sequences and three seeded random runs with resets in
       between, 9,419 checks on each netlist) and the reset test, on the RTL and on the gate
       netlist with the kit's cell models.
   * - flow
     - ``signoff sim signoff/arasnap.toml flow --corner tt_1p20V_27C`` on 79e91f4: the kit's stock
       OpenROAD flow on the control logic, then its routed timing at the slow and fast Liberty
       corners with the derate.

Plots
-----

``make plots`` runs the simulations above and then ``doc/plots.py``, which draws each plot from
those runs' output. It is not part of CI.

.. figure:: butterfly_hold_read.png
   :alt: hold and read butterflies with their largest squares

   Hold and read butterflies of the cell at its worst corner for the read margin (ff models,
   1.08 V, 85 C), for the sample of 30 with the smallest read margin, schematic cell, corners
   run. The curves are the two inverters, swept in Seevinck's rotated coordinates and drawn back
   in the plane of V(QB) and V(Q). The squares are the largest that fit in each lobe, and the
   smaller lobe is the margin.

.. figure:: butterfly_write.png
   :alt: write curves of both directions with the narrowest gap drawn

   Write curves of cell 15 of the extracted slice, written through its mux leg and write driver,
   at the worst corner for the write margin (sf, 1.08 V, -40 C), corners run. The dotted curves
   are the same cell's read butterfly. A write removes the old state's lobe, and the square is the
   narrowest gap left where it was. That gap lies partly beyond the rails, where the open-loop
   sweep drives an inverter's input.

.. figure:: read_access.png
   :alt: read access at each corner, 1.08 and 1.32 V, -40 and 85 C

   Read access of the read bench (``benches/read.sp``, one write and one read of cell (15, 15)
   against 15 cells holding the opposing data) at every corner point, extracted slice, corners
   run. The pattern bench's slowest read is close to it (3.90 against 3.91 ns at ss, 1.08 V,
   85 C), but costs about 8 CPU minutes a run.

.. figure:: offset.png
   :alt: histogram of the sense amplifier offset over 30 samples

   Sense amplifier input offset, referred to the bitlines, over the offset bench's 30 fixed-seed
   mismatch samples at tt, 1.2 V, 27 C, extracted slice, corners run. The curve is the normal
   distribution of the same mean and sigma.

.. figure:: failure_rate.png
   :alt: failure rate a bit against supply at every corner and temperature

   Failure rate a bit from the error-budget model over supply, at every corner and -40, 27 and
   85 C (model run). Every margin lies 6 sigma or more out at 0.9 V and far more at 1.08 V and
   above, so these are Gaussian extrapolations of linearised sigmas. They rank the corners and
   supplies and are not checked by any sample run.

.. figure:: slice_layout.png
   :alt: layout of the drawn slice
   :height: 500px

   The drawn slice, column 15's 16 cells over the column-pair unit: 10.48 x 131.96 um, bitcells
   on a pitch of 5.24 x 2.16 um, measured on the GDS of ``make layout`` at 95108d2. The picture
   is drawn by ``layout/plot_slice.py``.