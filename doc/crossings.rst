Crossings
=========

The corners of the sign-off set process, supply and temperature together. ``make crossings``
runs each block's shortest bench once more where the ranges cross the other way, outside CI:

- slow and cold: ss, 1.08 V, -40 C (the ``ss_1p08V_m40C`` corner's models);
- fast and hot at low supply: ff models, 1.08 V, 85 C;
- fast at high supply and cold: ff models, 1.32 V, -40 C.

Each bench runs with ``signoff sim signoff/arasnap.toml BENCH --corner NAME --samples 30 --at
vdd=V --at temp=T``, so every bench gives one nominal run and 30 fixed-seed mismatch samples.
The benches are rnm (the cell), wm (cell 15 of the slice written through its mux leg and write
driver), offset (the sense amplifier), leakage (the cell and its column's precharge) and read
(timing, decoder, a loaded wordline and the slice, reading cell (15, 15) against 15 opposing
cells). wm, offset and read run on the extracted slice; rnm and leakage on the schematic cell.
The pattern bench is left out: its rows already run in CI at ff, 1.08 V, 85 C and at ff,
1.32 V, -40 C.

The design holds no kit resistor or capacitor. Its only passives are the wiring of the drawn
slice, as extracted, and the wire estimates of the undrawn rows and columns, and neither has
corners of its own. "Passives against transistors" is therefore the extracted wiring against
the MOS corners, which is what these runs are.

Runs
----

The record below is from ``make crossings`` on the tree that introduced the 75 ohm bitline hold
of the write-margin bench. An earlier run on the tree before it failed at fast and cold at
1.32 V: the wm bench stopped because the held bitline sagged 10.8 mV, over its 10 mV check (the
design failures, "A held bitline that sagged at the fast corner and 1.32 V"), and the benches
after it at that point did not run. That case is kept as the row write_margin_high_supply in
signoff/arasnap.toml. Nominal figures first; the range is over the 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - ss, 1.08 V, -40 C
     - ff, 1.08 V, 85 C
     - ff, 1.32 V, -40 C
   * - read noise margin, mean minus 3 sigma (limit 50 mV)
     - 219.5 mV (samples 228.3 to 271.4)
     - 142.3 mV (146.1 to 185.9)
     - 206.0 mV (208.9 to 251.9)
   * - hold margin (samples)
     - 463.1 to 489.8 mV
     - 365.4 to 397.8 mV
     - 475.1 to 508.9 mV
   * - write margin, smaller lobe (limit 200 mV)
     - 344.6 mV (261.5 to 397.1)
     - 385.9 mV (346.6 to 400.2)
     - 482.7 mV (450.4 to 498.7)
   * - held bitline's sag in the write sweep (check 10 mV)
     - 2.6 mV
     - 4.2 mV
     - 7.9 mV (7.5 to 8.5)
   * - sense offset sigma, 30 samples (limit 12 mV)
     - 6.00 mV
     - 7.09 mV
     - 6.74 mV
   * - standby leakage a bit (limit 5 nA)
     - 0.0013 nA
     - 1.49 nA (1.42 to 1.74)
     - 0.055 nA
   * - differential at SAE, DL (row 120 to 400 mV)
     - 203.5 mV (155.3 to 226.7)
     - 235.9 mV (176.4 to 270.9)
     - 298.3 mV (226.2 to 333.6)
   * - read access of the read bench
     - 3.50 ns (3.44 to 3.61)
     - 2.64 ns (2.61 to 2.73)
     - 1.64 ns (1.63 to 1.69)
   * - bitline's fall after SAE (bl_kick_mv)
     - 39.9 mV (35.9 to 55.5)
     - 40.0 mV (36.5 to 55.1)
     - 46.4 mV (42.4 to 65.3)

Every read of the read bench returned the right data, nominal and in every sample. Every row
that these points reach was met. The write margin is not least at the coldest, weakest point:
at ss, 1.08 V, -40 C its samples reach down to 261.5 mV, the lowest figure of the three points.
