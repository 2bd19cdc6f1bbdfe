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
     - model_agreement at every corner. The model takes t_dev and the wordline's edge from a run
       of timing, decoder and row 15's loaded wordline, and prints t_dev_ps beside the read
       bench's wl_to_sae_ns (351.5 against 347.2 ps at ss, 1.08 V, -40 C). The read current is a
       table over wordline and bitline voltage. tests/test_model.py checks the integrator against
       a constant and a linear current.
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
     - Pattern bench (row 14 then row 15). flow_setup_slack holds every output of the routed
       control logic to 0.64 ns after CLK at the slow corner, from the WLEN margins of
       benches/wlen_tap.sp, whose loads give 0.270 to 0.755 ns on the synthesised netlist
       (0.40 to 0.76 ns above was an earlier deck). On the routed netlist with its wire loads the smallest margin is
       0.132 ns (fs, 1.08 V, -40 C), and the macro read row 14 and then row 15 at ss, 1.08 V
       (Control logic, "Routed timing").

Review of the first macro
-------------------------

The first macro was read as netlists and as waveforms at five corners, and the measurement code
was tried with planted mistakes. The findings below changed the sense timing, the write-margin
bench and the pattern checker, and led to the drawn slice.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - SAE fired 0.7 to 1.1 ns after the wordline, while the data lines reach 250 mV in 0.14 to
       0.27 ns. The smallest differential at SAE was 929 mV (ss, 1.08 V, -40 C), so access and
       read power paid for a full-rail read and the model would predict a clamped figure.
     - high
     - SAE comes from a replica row: a wordline driver and row load like a real row, and two
       replica read stacks that discharge a small capacitor. A plain long-channel tap gave 23 mV
       at ss and 291 mV at ff, because it tracks the gates and not the cell.
     - sense_differential (120 to 400 mV at the data lines, every corner at 1.08 V and both
       temperatures) and sense_differential_high_supply (fast corner, 1.32 V) on the short read
       bench; read_access at every corner.
   * - The latch's kickback pulled the high data line down by 213 to 402 mV and, through the
       selected mux leg, the bitline by 264 to 327 mV with the wordline still up. The offset bench
       drove its lines through 1 kOhm, so its figure left the kickback out.
     - high
     - The selected leg opens as SAE rises (SEL = ACC & leg & !SAE), and the wordline falls with
       SAE as before. The offset bench opens the leg at SAE, so the data lines float and take the
       kickback.
     - sense_offset_sigma on the extracted slice; the read bench prints the bitline's fall after
       SAE (bl_kick_mv).
   * - The write-margin bench drove the cell's bitlines to the rails. Through the mux leg and the
       write driver the bitline sits near 97 mV at sf, -40 C and the margin falls from 454 to
       324 mV. The bench also opened the schematic bitcell, which a flat extraction does not
       hold.
     - high
     - The bench writes cell 15 of the slice through its leg and driver and opens that cell's
       loop in place, found by its nets, in the schematic and in the flat extraction alike.
     - write_margin in both configurations, on the extracted slice; loop-opening tests on a flat
       netlist in tests/cases.
   * - In a DC write sweep the undriven bitline floats, since precharge is off and the driver only
       pulls down, so it sits at the cell's high node and the write reads one-sided.
     - medium
     - The bench holds the undriven line at VDD through the slice's port, as the precharged line
       does, and fails if it sags by more than 10 mV.
     - The wm bench (wm_sag_mv).
   * - The pattern checker passed a read that never fired, since bits 0 to 6 were already 1 when
       address 31 was read in the inverse phase. An early glitch under-reported access, and a
       swapped bit order or a Q at mid-rail passed.
     - high
     - Every checked read follows one of the opposite value and must move Q; access is taken at
       the last 50 % crossing; Q must be below 0.1 VDD or above 0.9 VDD at the sample; a last
       phase writes 0x55 to address 30 and its complement to 31.
     - tests/test_pattern.py, with finite edges and the slow bit in both orders.
   * - A write-margin fault patched in the schematic alone would not reach the drawn slice, and one
       patched in the layout alone breaks LVS.
     - medium
     - The layout script takes every W and L from cells/*.sp, and the fault patches the schematic
       and rebuilds the layout.
     - The narrow_write_stack fault in signoff/arasnap_slice.toml.
   * - The model's one-node integration misses the data line's lag behind the bitline and counts
       full cell current from the wordline's mid-point.
     - medium
     - Two nodes joined by the leg's measured resistance, the real wordline edge, the figure taken
       at the data lines.
     - model_agreement at every corner. Each side has a bitline and a data line joined by the
       leg's current, measured over both voltages, and column 14's bitlines are coupled nodes.
       The cell current follows the simulated wordline from the moment it leaves ground.
       tests/test_model.py checks the network's signs, the leg's direction and the coupling.
   * - Nothing held the differential at SAE, so an SAE one stage early would pass every row.
     - medium
     - The rows of the first finding.
     - sense_differential, and the planted fault early_sae (SAE gated by the replica wordline in
       place of its tap). On a patched copy, ``signoff sim signoff/arasnap.toml read --corner
       ss_1p08V_m40C`` missed the row with 34.2 mV at -40 C and 38.8 mV at 85 C, and at fs
       with 49.8 and 57.0 mV. CI judges the fault on sense_differential_high_supply, where the
       patched copy gave 69.2 and 73.9 mV (ff, 1.32 V, -40 and 85 C).

Left as they are: the wordline's fall leads the precharge's return by 0.49 ns at sf, -40 C, the
thinnest timing margin; write wordlines stay up for the whole high phase although the cell flips
in 0.2 ns; releasing the precharge lifts both lines about 55 mV above VDD together.

Review of the signed-off macro
------------------------------

The signed-off macro was read as netlists and layout, its read path was simulated with extra
probes, and mistakes were planted in its code to see which tests caught them (findings 17 to 29).
The plan revised after them was then worked by arithmetic against the built netlists, the flow's
configuration and the kit's cell sizes (findings 30 to 34). The last column names what covers each
fix now, or the pending row that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Bits 0 to 6 had no wire on SAE, PCH_N, RST_N, SEL, SELB or WEN (82 fF missing on SAE
       alone): SAE came 0.14 ns later at ss 85 C, the data-line differential rose to 360 mV at
       ff, 1.32 V, -40 C, and access at ss 85 C went to 4.12 ns.
     - high
     - One column-pair unit is drawn and every bit runs from its extraction, so the control nets
       carry their wire across eight units; the replica's load capacitor was retuned after it.
       The model's wordline and SAE edges come from the same run.
     - sense_differential and sense_differential_high_supply at every corner; read_access at
       every corner at 1.08 V.
   * - Read power was understated: with the seven schematic amplifiers' wire added it came to
       0.322 mW against the 0.3 mW limit.
     - high
     - The amplifier was redesigned for charge a read (no second tail, a first tail that fires
       only once the leg is off), and the power bench runs with every unit extracted.
     - read_power with every unit extracted, 1 % over the limit and in signoff/pending; each
       block's share of the supply current in the design failures.
   * - SAE to Q took 2.12 ns on the drawn slice at ss, 1.08 V, 85 C.
     - high
     - The amplifier was resized and drawn compactly (shorter latch, no second tail, a local
       tail gate, a short output path).
     - The read bench prints sae_to_q_ns. The plan's 1.2 ns budget is not met yet and stands in
       signoff/pending (sae_to_q).
   * - The kickback isolation was a race: the selected leg's select reached VDD/2 only 15 to 45 ps
       before the first tail, and with the missing wire the order reversed.
     - medium
     - Each unit switches its legs off locally from SAE, and the first tail is fired from that
       local gate, so it comes after the leg has closed by construction.
     - sense_interlock and sense_interlock_high_supply (leg_to_tail_ps above zero); the planted
       fault interlock_removed, caught on the row at 1.32 V.
   * - The drawn slice carried 4.4 mV of systematic offset (SAED over a data-line track; the twist
       crossing on two metals).
     - high
     - A VSS shield between the switching nets and the data-line tracks; both data lines cross on
       one metal at mirrored vias.
     - systematic_offset on the extracted unit (at most 0.5 mV), in signoff/pending since the
       release devices were widened for the offset limit; the planted fault latch_dummy_on_ob,
       caught by the unit's LVS.
   * - The column periphery could not be tiled: the amplifier was 16.30 um wide against the pair
       pitch of 10.48 um.
     - high
     - One column-pair unit 10.48 um wide: precharge and mux leg of both columns, write driver,
       amplifier, output latch and Q driver.
     - DRC of arasnap_unit_x8, eight abutting units; the whole macro's DRC and LVS stand in
       signoff/pending until the macro is assembled.
   * - The cell is 11.3 um2, 3.8 times the kit's own SRAM cell.
     - medium
     - Mirrored cells sharing contacts, wells and supplies.
     - Not built yet: pending (cell_shrink).
   * - The own wide-metal measure missed two wide lines facing each other.
     - medium
     - The measure runs unshielded.
     - tests/test_rules.py: two facing wide lines and a U-shaped notch, each caught once.
   * - The latch devices were matched only by mirroring, without interleaving or dummies.
     - medium
     - Latch and release devices in two fingers each, one orientation, interleaved and flanked by
       dummies; the input pair a common centroid with dummies.
     - The unit's LVS; sense_offset_sigma on the extracted slice, and the offset at five corners
       by hand in the README.
   * - The model's arithmetic was untested: 9 of 11 planted slips passed every test.
     - high
     - Known-answer tests of the model's figures from one run's stored block results; the kit's
       mismatch coefficients read back from the kit file.
     - tests/test_model.py (known-answer tests of the capacitances, the leg, the offset sigma and
       the budget; kit_mismatch against the kit file and a missing coefficient).
   * - model_agreement held the data-line differential, but the specification asks for the
       bitline differential at SAE.
     - medium
     - The agreement figure is the bitline differential; the data-line figure stays printed.
     - model_agreement at every corner; tests/test_model.py.
   * - The pattern checker passed a Q that swung in a write cycle; the stimulus writer was tested
       against itself; rnm's printed lobe and the records were untested.
     - medium
     - Q is checked to hold through every write and idle cycle; the stimulus is tested against the
       literal levels of the unequal word; rnm and records get tests.
     - tests/test_pattern.py, tests/test_rnm.py, tests/test_records.py.
   * - The flow judged the fast corner against the slow corner's clock-to-output budget.
     - low
     - A budget for each corner, from the WLEN tap at that corner.
     - The flow bench, one corner a session.
   * - The control logic did not fit its corner of the macro (a 96 x 96 um die for the stock
       straps).
     - high
     - Own rail straps and no ring; an area budget of 12,000 um2, quoted from the drawn macro.
     - Not built yet: pending (ctrl_layout, macro_area).
   * - The read-power budget of 0.15 mW contradicted 0.25 pC an amplifier.
     - medium
     - Budget 0.22 mW with 0.3 pC an amplifier; the limit stays 0.3 mW.
     - read_power with every unit extracted, in signoff/pending.
   * - The offset budget of 8 mV at every corner was already missed at ff.
     - medium
     - 8 mV at tt, ss, sf and fs and 10 mV at ff, the latch and release devices sized for offset
       first; the limit stays 12 mV.
     - sense_offset_sigma on the slice; the five corners on the extracted slice by hand, in the
       README.
   * - SAE to Q of 0.8 ns was not credible with an interlock on global wires.
     - medium
     - The local interlock of finding 20; access budget 3.5 ns with SAE to Q 1.2 ns.
     - sense_interlock rows; read_access; sae_to_q pending.
   * - The CI budget was below what is measured, and extracted units add about a quarter to each
       pattern run.
     - high
     - Each bench's CPU minutes measured in CI, the costliest cut, 150 CPU minutes as the bar.
     - The README's CPU minutes a bench; ci_time in signoff/pending until the bar is met.

Seen and sound in that review: no static current in the amplifier; a held, glitch-free Q; the
replica row tracks the cell; no overlap of write driver and precharge; balanced bitlines and data
lines; a self-checking logic bench. That review did not run the pattern, offset and power benches,
nor the sf and fs corners.

Review of the column-pair unit in the macro
-------------------------------------------

The macro with every bit's unit drawn was read in three ways: its power bench with each block's
supply split, a pattern run taken apart by devices, time points and start-up, and the drawn unit
measured band by band against the macro's area (findings 35 to 47). The plan revised after them
was then worked by arithmetic against the netlists, the flow's constraints and the design
failures (findings 48 to 52).

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Read power was 0.3034 mW against the 0.3 mW limit. The unit's local select reopened the
       selected leg when SAE fell and the next edge closed it again, so a read that changed
       column swung the selects three times (about 0.53 pC a read over the units).
     - high
     - The timing block holds both selects low from SAE to the next clock edge, so each select
       switches once a read.
     - read_power; the planted fault select_hold_removed, caught by read_power; the pattern rows
       at -40 C, where a late leg shows first.
   * - The power budget did not add up: the amplifiers' 0.3 pC had no line for the local selects.
     - medium
     - 0.22 mW as eight units at 0.30 pC with their selects and 1.3 pC for the rest.
     - The charge a read of each block in the README, from the power bench with one supply a
       block (``make power-split``).
   * - The timing block's drivers were sized for loads about five times too small (PCH_N about
       410 fF against a comment of 80 fF, SAE 267 fC a read against 45 fF).
     - medium
     - The PCH_N, WLEN, WEN, select and SAE drivers carry their measured loads in their comments
       and are sized for them. Keeping PCH_N off the data-line tracks comes with the unit's
       redraw.
     - read_access, and the read bench's leg_open and sense_interlock rows. The unit's redraw is
       not done yet (pending: unit_height).
   * - The unselected column's high bitline floats 100 to 190 mV above VDD during a read,
       coupled up through LSELB.
     - low
     - LSELB's strap kept off the bitlines in the unit's redraw.
     - Not done yet (pending: unit_height).
   * - The 15 schematic row-15 cells of columns 0 to 14 came up balanced through the supply ramp
       and tipped step by step after the reset release, which stalled the pattern run at the
       default charge tolerance.
     - high
     - The pattern bench starts at full supply with RST_N low and every real cell set opposite
       to its first write. At ngspice's default charge tolerance 13 of the 14 points then ran,
       and tt, 1.08 V, -40 C stopped on a timestep, so the bench stays at 1e-15 C for now.
     - Every pattern row at all 14 points in CI; pattern_default_tolerance in signoff/pending.
   * - The README's minutes a bench were spans of the files a run leaves, waits for a core
       included.
     - medium
     - Every bench run writes the CPU time of its own process and children to its log, and
       ``python3 -m arasnap.run_minutes`` sums those.
     - tests/test_run_minutes.py on known logs; the README's CPU table.
   * - The CI run took 285 CPU minutes, about 142 minutes on a 2-core machine.
     - high
     - Findings 39 and 40 first, then cuts where the CPU goes, with no row, corner, temperature
       or checked read dropped and no tolerance loosened.
     - ci_time: the README's CPU minutes of the CI run.
   * - SAE no longer tracked the cell: the discharged tap followed the replica wordline by 40 ps
       at ff, 1.32 V, so the planted early_sae fault passed.
     - medium
     - A replica bitline of a column's off access devices and its wire, discharged by two read
       stacks, and faster gates from the replica wordline to SAE, whose driver is sized for
       about 220 fF.
     - sense_differential rows at twelve points; the early_sae fault; the read bench prints the
       replica's delay.
   * - The macro cannot meet its area budget with a unit 92.45 um tall, 57 % of it in Metal3
       levels of one net each.
     - high
     - The unit at most 76 um tall, its logic bands wired inside their rows.
     - Not done yet (pending: unit_height, macro_area).
   * - Mirroring today's cell saves only about 0.1 um of height.
     - medium
     - A new cell with turned devices, at most 8.4 um2.
     - Not done yet (pending: cell_shrink).
   * - The replica row's load was an ideal 18 fF capacitor.
     - medium
     - A row of access-device gates, with its wire as a named estimate until the timing block is
       drawn.
     - The timing block's LVS once it is drawn (pending: timing_layout).
   * - The assembly edge was not planned: the D pins, WD's run to bit 7 (about 26 fF against the
       flow's 10 fF) and a timing block as tall as the units.
     - medium
     - D pins at the control block, WD along the units, each control output's load in the flow
       from the floorplan, a timing budget of 950 um2.
     - Not done yet (pending: macro_layout, ctrl_layout).
   * - ``make sim`` was described as the pattern run at typical but started six runs.
     - low
     - ``make sim`` runs one pattern point, tt, 1.2 V, 27 C unless set.
     - The README's Use section.
   * - The hold adds a series device to a select pull-up that must open the new leg before the
       wordline, and the read bench never changed column.
     - high
     - The selects are a NAND into a wide inverter, the wordline tap's restoring PMOS is
       lengthened so that the wordline waits on a PMOS as the leg does, and the read bench reads
       address 30 and then 31 after a write of 31, so each leg opens after the other.
     - leg_open and leg_open_high_supply (the new leg open before WL15) at all twelve read points;
       the pattern rows at -40 C.
   * - Clock-gating the write-data registers would break the flow's setup and store stale D.
     - high
     - Not done.
     - flow_setup_slack.
   * - More discharge on the replica tap alone cannot catch early_sae, which bypasses the tap.
     - medium
     - The gates from the replica wordline to SAE made faster, the discharge filling the rest.
     - The early_sae fault on sense_differential_high_supply.
   * - A single capacitive trim cannot bring the systematic offset within 0.5 mV at every corner.
     - medium
     - The latch and release band may be redrawn, still interleaved between dummies.
     - systematic_offset on the extracted unit, pending until the unit's redraw.
   * - The named cuts do not reach 150 CPU minutes: 14 pattern runs at 11 minutes alone are 154.
     - medium
     - A shorter start, input changes just after the falling clock edge and a coarser balance
       search in the model. The bar is not reached yet.
     - ci_time, pending with the CI run's CPU minutes.
   * - The datasheet kept the earlier slice's figures once every bit had the unit, so it gave
       0.216 mW of read power against the macro's 0.286 mW.
     - medium
     - Its tables take the README's CI figures and runs.
     - Not checked in CI.
