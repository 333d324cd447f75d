Design review findings
======================

The plan of the Dulco column was reviewed before any design work, and a second reading of the plan added two cases. The table gives each failing case, how serious it is, what was changed, and the bench or test that now covers it. A row that points at a part not yet built is also on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A soft reset from vdd ends in subthreshold, so each frame's reset level creeps with the pixel's history. A dark row read after bright frames comes out about 9 mV high at the floating diffusion, and the first frame after a mode change about 48 mV off, because the longer low-power reset lifted the level.
     - serious
     - Each row has its own reset drain line ``rd``, held low for the first clock of ``rst`` and then returned to vdd. ``rst`` lasts four clocks in both modes.
     - column bench: a bright frame followed by a dark frame (``lag_mv``), and the mode pin moved inside a row. Rows function_typical and linearity_error.
   * - R2
     - The phases added up to 41 clocks, which is 2.05 us and 16.4 us, over both row-cycle limits, while the row-cycle figure came from a shortened sequence that the sequencer never runs.
     - serious
     - The row is 38 clocks (1.90 us fast, 13.8 us low power). The figure is the measured ``sel``-to-``sel`` period, and it is only given when both samples lie within 1 mV of their settled values.
     - settling bench (``row_cycle_lp_us``, ``row_cycle_fast_us`` and the sample errors).
   * - R3
     - With photocurrent flowing through the sample phases, a bright row never settles inside a 1 mV band, so the settling figure measured the light and not the column.
     - serious
     - Each row's charge is delivered in the read phase of the row before it, and the photocurrent is zero through its own sampling.
     - settling bench.
   * - R4
     - The raw mode pin reached the sink and bus loads. A change between ``shs`` and ``shr`` moved the pixel follower's Vgs by about 45 mV.
     - serious
     - The sequencer synchronises the pin and updates ``fast_row`` only at the last read clock of a row, when every ``sel`` is low. ``fast_row`` reaches the analog blocks through a kit buffer.
     - column bench: mode pin moved inside a row, and ``fast_row_moves_in_row`` counted (project row mode_change_between_rows).
   * - R5
     - The output follower had no ground port, so the bus load current had no return and both bus lines rose to vdd.
     - serious
     - ``output_follower`` has a ``vss`` port and its drain is on it.
     - every column bench (a dead follower fails the transfer rows).
   * - R6
     - A single zero-signal row samples a floating diffusion that was never reset, so the offset bench measured the whole reset level with about 15 mV sigma.
     - serious
     - The zero-signal row is read twice and only the second read counts.
     - offset bench.
   * - R7
     - A follower of W/L 1 at ss_cold puts the dark column near 0.37 V, which leaves about 0.16 V of output span against 200 mV.
     - serious
     - The pixel follower has W/L of 8 or more, and the floating diffusion is budgeted at 13 fF.
     - linearity bench, which prints ``dark_column_v``, at every corner.
   * - R8
     - The bus load's output conductance and the column switch raise the output followers' noise excess factor, and a standard-threshold PMOS follower would lift the bus to the supply at ss_cold.
     - serious
     - Follower and column switch are pfet_01v8_lvt, and a 0.5 pF MIM on each follower source band-limits its noise.
     - noise bench, which prints the follower stage on its own (``follower_uv``).
   * - R9
     - One bus for 128 columns cannot meet the row cycle if every column must be read in it.
     - serious
     - Superseded by C2: each column has its own bus pair and is read in its own row cycle.
     - settling and current benches.
   * - R10
     - A configuration of kind models runs no DRC, LVS or extraction, so the drawn core and its layout fault would have nothing to fail.
     - serious
     - The drawn core gets a configuration of kind analog with a locked limits file.
     - not built yet (pending: drawn core).
   * - R11
     - The CPU estimate left out the planted faults, which rerun their rows at every corner.
     - minor
     - The estimate was corrected.
     - CI run time.
   * - C1
     - On a bus shared by 128 columns, the last column is read up to 457 us after sampling, while its sample switches sit at Vgs = 0. Leakage of tens of picoamps at ff_hot droops the 2 pF hold nodes by several millivolts, and its mismatch reaches A1 - A2. Every bench read its column at once, so nothing showed it.
     - serious
     - Fixed with C2. Each column is read right after its own samples, so the hold time is one read phase (450 ns fast, 3.6 us low power) in every column.
     - offset and column benches read the column in the sequencer's own read phase.
   * - C2
     - The current was counted for 128 columns sharing a bus and the row cycle for one column. No array size meets both, and with a single ``colsel_n`` the sequencer would start the next row after one read and overwrite 127 columns unread.
     - serious
     - Each column has its own bus pair and two bus loads of about 10 uA (fast) and 2 uA (low power), which conduct only while the column switch is on. They are counted in full in the current figure. The bias reference is still shared by 128 columns.
     - current bench (``lp_ua``, ``fast_ua``) and settling bench (``row_cycle_*``).
