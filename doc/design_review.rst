Design review findings
======================

The plan of the Dulco column was reviewed before any design work, and a second reading of the plan added four cases. The first build was then reviewed as a whole, which gave R12 to R24 and answered the two cases of the second reading that were still open (C3 in R12, C4 in R15). The drawn and modelled column was reviewed in turn, which gave R25 to R36. Each table gives the failing case, how serious it is, what was changed, and the bench or test that now covers it. A row that points at a part not yet built or a figure not yet met is also on the pending list in ``signoff/pending``.

Review of the plan
------------------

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
     - every column bench (a dead follower fails the transfer rows), and the LVS of the drawn core.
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
     - ``signoff/readout_core.toml``: DRC in KLayout and Magic, LVS against ``cells/readout_core.spice``, capacitance extraction and the row core_residual_offset. The planted fault ``tests/faults/unwired_hold_unit.patch`` leaves a hold unit unwired and fails its LVS.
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

Review of the first build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12 (C3)
     - The column benches carried one column on its own bias. One diode set the gates of 5120 bus-load units, and ``vbn`` and ``vcas`` were 12 to 14 times lighter than in the array. With the other columns' loads lumped on ``vbp``, the line stepped 61 mV down at every read start and stayed there.
     - serious
     - ``cells/array_load.spice`` lumps the other 127 columns as kit devices with m=127 on every shared line: pixels on the row lines, sinks on ``vbn`` and ``vcas``, sample switches, crowbars, followers and bus loads on the control lines and ``vbp``. The bus loads draw 5 uA a line from units of W 0.5 L 4. ``vbp`` has a 5 uA diode that copies one load and 29 pF of MIM decoupling to vdd.
     - every column bench instantiates the array load. The current bench prints ``vbp_step_mv`` and ``vbp_settled_mv`` (rows bus_bias_step and bus_bias_settled).
   * - R13
     - The lvt column switch leaks 0.72 uA at ff_hot, so the bus loads never stopped between reads.
     - serious
     - Each load is cut at its source by a standard-threshold switch on ``colsel_n``, and balance units on ``colsel_n`` return the gate charge that the load units take from ``vbp`` when it closes.
     - current bench at every corner, ``idle_load_ua`` (row bus_loads_idle).
   * - R14
     - The row lines carried plain capacitors. 127 more pixels add gate and junction, and ``rd`` droop left 14 mV of reset history at ff_hot in a block run.
     - serious
     - The row lines carry the 127 other pixels' devices and 2.56 mm of met1. The flush holds ``rd`` low for two clocks, so the column line reaches ground before the soft reset starts.
     - column bench, ``lag_mv`` in both modes (row reset_history); ``make corners`` at the outer corners.
   * - R15 (C4)
     - ``a1_strobe`` fell on the clock edge that raised ``cb``, and ``a2_strobe`` on the edge that raised ``colsel_n``, so a next stage sampling on the falling edge took a partly collapsed bus.
     - serious
     - The read is ten clocks, with a quiet clock after each strobe. The falling edge is the sampling instant, and every measurement reads A1 and A2 at that edge with no lead.
     - measurement tests (a bus still moving at the edge); every column bench.
   * - R16
     - The headroom at the skewed corners and at low supply was never run.
     - minor
     - ``make crossings`` runs the linearity and offset benches at ss, ff, sf and fs at 1.71 V and 0 C and 70 C, and at ss and ff with the opposite passives.
     - ``doc/crossings.rst``, which records each run.
   * - R17
     - Low-power mode was barely verified. The one-clock flush left 5.6 mV of history, and the first frame after a mode change read about 20 mV off.
     - serious
     - The sink's fast leg runs from the second clock of the gap before each reset to one clock after it in both modes (``sink_fast``), so the reset always releases at the fast column current. The column read runs at the full clock in both modes. The offset bench reads the zero-signal row in both modes.
     - offset bench (row residual_offset_low_power); column bench, ``mode_change_mv`` and ``lag_mv`` (rows mode_change_first_row and reset_history).
   * - R18
     - The settling verdict rested on a drift fitted over the held-open phase and extrapolated, and the bench stepped 200 mV while a range of 533 mV was claimed.
     - serious
     - Each held sample is referred to its own floating-diffusion voltage at its sampling instant. The held-open value must itself move less than 0.2 mV over the second half of its phase. The full-scale row steps the output by about 410 mV, and the first row after each mode change is judged too. The fast sink leg was raised to 4 uA so the full-scale signal sample slews within half of ``shs``.
     - settling bench and its tests.
   * - R19
     - The noise estimate had 3 % margin, with 46 % of the follower stage's noise power in the bus loads.
     - serious
     - Longer, lower-gm load units at 5 uA.
     - noise bench, ``load_share_pct`` printed beside the figure. The readout noise row is missed at 260 uV since the bench works at the column's reset level, and is on the list of open items.
   * - R20
     - With one row's ``a2_strobe`` deleted, A2 was taken from the next row.
     - serious
     - A read counts only with its own ``rst`` between its samples, then A1 and A2, all before the next ``sel``. A row that breaks the order fails the run.
     - measurement tests (missing strobe, strobe inside a sample phase, missing own reset).
   * - R21
     - 11 of 17 mutations of the measurement code passed every test.
     - serious
     - Tests with unequal values in both orders, thresholds on both sides of 1 mV, a soft knee, current that varies within a row and a positive move count.
     - measurement tests. Each mutation kind, and a current window cut half a row short, was applied to a scratch copy and fails at least one test.
   * - R22
     - The noise figure accepted missing stages and zero totals.
     - serious
     - Both followers and both bus loads must be present with a positive total, and so must the sampling and crowbar stages.
     - ``tests/test_supply.py``.
   * - R23
     - A current run cut after two rows printed a figure from one row.
     - minor
     - The current needs its expected number of whole rows in each mode and is averaged over whole rows from the integrated supply charge.
     - ``tests/test_supply.py``.
   * - R24
     - The sign-off took 319 CPU minutes, which a 2-core machine cannot finish in CI's 120 minutes.
     - serious
     - The offset bench reads row 0 alone with a row window, its other rows parked on kit tie cells. The whole column at the outer corners moved to ``make corners``.
     - ``.ci/run`` prints its elapsed and CPU time, and the README states the budget and the last figure.

Review of the drawn and modelled column
---------------------------------------

The landed column, with its core drawn and extracted, was reviewed for its noise, its supplies, its layout as a tile and its measurement code. R25, R26 and R36 belong to the tiling and the offset bench's convergence and stay on the list of open items until they are built, and so do the noise of R28 and the CI time of R32.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The bus pair crosses the drawn core from edge to edge, so two cores side by side join their bus pairs.
     - serious
     - Not built yet. Each core's bus pair must leave the cell on its own pins, with a tile of three cores signed off on its own.
     - open item ``core_tiling`` in ``signoff/pending``.
   * - R26
     - One core's ``hold_r`` strap faces the next core's ``hold_s`` strap over 174 um, 12 fF that reads a bright neighbour into A1 - A2 as 1.1 mV.
     - serious
     - Not built yet. A vss shield on the cell edge, or mirrored neighbours.
     - open item ``neighbour_coupling`` in ``signoff/pending``.
   * - R27
     - The reset level followed the logic supply at 0.80 V/V, since the ``rst`` and ``rd`` drivers ran from ``vdd_logic``.
     - serious
     - The ``rst`` and ``rd`` drivers run from a reset supply of their own, ``vdd_reset``, and ``sel`` stays on ``vdd_logic``.
     - supply bench, which steps each supply inside a fast row's integration. Row ``supply_logic`` (at most 0.02 V/V at every corner) and the printed rows of the other three supplies. ``tests/test_supply_sensitivity.py``.
   * - R28
     - The shared bias gave 115 uV of each sample, the same in all 128 columns of a row.
     - serious
     - The noise bench prints every device's part with the shared lines' root sum. A filtered ``vbn`` brought the row noise to 12 to 39 uV but broke the fast row's settling in every trial, so it is not in the design, and both noise rows are open.
     - noise bench, rows ``readout_noise`` and ``row_noise`` (at most 40 uV), on the list of open items. ``tests/test_supply.py`` (row noise counted as sampled, a column device left out). Design note on the filtered shared bias.
   * - R29
     - A much quieter sink would spend the ss_cold swing.
     - serious
     - Mirror units four times larger at the same W/L with 20 mV of poly degeneration kept 349 mV of range at ss_cold, but took part in the settling failure of the filtered bias, so the sink stays as it was.
     - linearity bench at every corner, rows ``linear_range`` and ``linear_range_stretch``.
   * - R30
     - A filtered ``vbn`` kicks at mode changes and starts slowly.
     - serious
     - Confirmed. Balance units held the fast legs' kicks under 1.6 mV, but the column lines that fall to ground with no row selected kept moving the filtered line, so no filter is in the design yet. The start-up time is printed.
     - settling bench (first row after each mode change), column bench rows ``mode_change_first_row`` and ``reset_history``, start-up bench row ``bias_startup``.
   * - R31
     - The plan's reset level at ss_cold could not be reached.
     - minor
     - The budget is taken from the measured dark column.
     - linearity bench, ``dark_column_v`` at every corner.
   * - R32
     - CI took 217 CPU minutes, too close to 120 minutes on 2 cores.
     - serious
     - The linearity bench reads eight rows, and the settling bench ten rows with shorter low-power pauses. The whole CI still took 210.7 CPU minutes with the new benches, so the budget is open.
     - ``.ci/run`` time and CPU, with each bench's time in the README. Open item ``ci_time`` in ``signoff/pending``.
   * - R33
     - A capacitor on the bus side slows A1.
     - minor
     - 8 uA bus loads of short units. The follower's gm is about 97 uS at ss_cold, below the 140 uS of the plan, and A1 still lies within 0.1 mV of a long-held read at ss_cold.
     - column_fast bench at ss_cold (transfer error), offset bench, and the design note on the bus-side capacitor.
   * - R34
     - Four of fifteen mutations of the measurement code survived.
     - serious
     - Tests with an unequal first row, a different next row, a longer row and a run through the model bench's entry point.
     - ``test_current_leaves_out_the_first_row_of_each_mode``, ``test_bias_step_is_read_at_the_rows_own_strobes``, ``test_row_cycle_is_the_longest_row_of_its_mode``, ``test_model_bench_compares_the_gains_on_a_known_answer``.
   * - R35
     - A device file with part lines but no total line, and negative supply currents, were accepted.
     - serious
     - Part lines without their device and supplies that are not positive are refused.
     - ``test_noise_refuses_a_part_without_its_device``, ``test_current_refuses_a_supply_that_is_not_positive``.
   * - R36
     - The offset bench's figures move by about 0.1 mV at a tenfold tighter tolerance.
     - minor
     - Not built yet.
     - open item ``offset_convergence`` in ``signoff/pending``.
