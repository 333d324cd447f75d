# Dulco column readout

Dulco is a column readout IP for CMOS image sensors on SKY130. It reads a column of 3T pixels with crowbar double sampling, so the column's own follower and switch offsets cancel without trimming. It runs from 1.71 V to 1.89 V at 0 C to 70 C, and a mode pin selects a slow, low-power scan or a fast read on demand.

Each row is read in one row cycle. The pixel follower drives the column line, which is sampled onto two 2 pF MIM hold capacitors, first the signal (`shs`) and then, after the pixel reset, the reset level (`shr`). Two PMOS followers read both capacitors onto the column's own bus pair as A1. A crowbar switch then shorts the capacitors and a second read gives A2. The output is A1 - A2.

```
 pd ──┤pixel x16├── col ──┬── column_sink ─── vbn, vcas ── column_bias (shared by 128 columns)
                          │                                      │ vbp
                          └── readout_core                       │
                               ├ sample_hold S ─ hold_s ─┬─ output_follower S ── bus_s ── bus_load
                               │                crowbar  │
                               └ sample_hold R ─ hold_r ─┴─ output_follower R ── bus_r ── bus_load
 sequencer (SystemVerilog, co-simulated) ── kit buffers ── rst[15:0] rd[15:0] sel[15:0] shs shr cb colsel_n sink_fast
```

Every line that the array shares carries the other 127 columns in the benches: the row lines carry their pixels, `vbn`, `vcas` and `vbp` carry their sinks and bus loads, and the column control lines carry their switches. The bus loads conduct only during their column's read, cut at their source by the column select.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 35edd66, which ran `signoff run` on both configurations. In the column benches the readout core was simulated as extracted from its layout, with the capacitance of its wiring, and the other blocks from their schematic netlists with estimated wire loads and the lumped load of the other 127 columns. signoff calls such a run "schematic", since part of it is, so each figure of the column is marked "extracted core". The row of the core alone is fully extracted. The figure at tt is given, and the worst corner with its margin where the row is held at every corner. The offset rows are the sigma of 30 fixed-seed mismatch samples, given as the range over the three corners.

| Row | Limit | tt | Worst corner | Margin | Status |
|---|---|---|---|---|---|
| Transfer error, whole column, both modes (function_typical) | at most 2 % | 0.62 % | tt only | 1.38 % | met, extracted core |
| Transfer error, fast mode (function_corners) | at most 2 % | | 0.58 % at ss_cold | 1.42 % | met, extracted core |
| Residual offset of A1 - A2 at zero signal | at most 1.5 mV sigma | 0.084 to 0.114 mV | 0.114 mV at ff_hot | 1.39 mV | met, extracted core |
| Residual offset of the drawn core alone (core_residual_offset) | at most 1.5 mV sigma | 0.063 to 0.094 mV | 0.094 mV at ff_hot | 1.41 mV | met, extracted |
| Residual offset in low-power mode (project row) | at most 1.5 mV sigma | 0.075 to 0.28 mV | 0.28 mV at ff_hot | 1.22 mV | met, extracted core |
| Raw A1 offset, printed beside it | no limit | 4.14 mV | 4.24 mV | | printed, extracted core |
| Linear differential output range | at least 200 mV | | 372 mV at ss_cold | 172 mV | met, extracted core |
| Linearity error over the first 200 mV | at most 2 % | | 0.43 % at ss_cold | 1.57 % | met, extracted core |
| Linear range, stretch | at least 300 mV | | 372 mV at ss_cold | 72 mV | met, extracted core |
| Row cycle, low-power mode, samples within 1 mV | at most 16 us | 10.7 us | 10.7 us at every corner | 5.3 us | met, extracted core |
| Row cycle, fast mode, samples within 1 mV | at most 2 us | 1.95 us | 1.95 us at every corner | 0.05 us | met, extracted core |
| Supply current per column, low-power mode | at most 2 uA | 1.55 uA | tt only | 0.45 uA | met, extracted core |
| Supply current per column, fast mode | at most 10 uA | 7.49 uA | tt only | 2.51 uA | met, extracted core |
| Supply current, low-power mode, stretch | at most 1 uA | 1.55 uA | tt only | | missed |
| Readout noise, fast mode, estimate from .noise and sampled kT/C | at most 200 uV rms | 244 uV | tt only | | missed, open |
| Row noise, the shared lines' part (project row) | at most 40 uV rms | 159 uV | tt only | | missed, open |
| Reset history after a bright read, both modes (project row) | at most 1 mV | 0.66 mV | tt only | 0.34 mV | met, extracted core |
| First row after a mode change, both directions (project row) | at most 1 mV | 0.39 mV | tt only | 0.61 mV | met, extracted core |
| Changes of fast_row inside a row (project row) | 0 | 0 | tt only | | met |
| Bus load current between reads (project row) | at most 0.01 uA | | 0.0097 uA at ff_hot | 0.0003 uA | met, extracted core |
| vbp at the A2 strobe against its level between reads (project row) | at most 1 mV | | 0.29 mV at ss_cold | 0.71 mV | met, extracted core |
| A1 - A2 per volt of the logic supply (project row) | at most 0.02 V/V | | 0.00053 V/V at ff_hot | 0.019 V/V | met, extracted core |
| Core DRC (KLayout and Magic) and LVS | clean, match | clean, 18 devices and 8 ports match | | | met |
| Model conversion gain against the transistor column (model_gain) | within 2 % | | 0.16 % at tt | 1.84 % | met, model against extracted core |
| Sequencer bench and reset test failures | 0 | 0 | no corner | | met, RTL in Icarus |
| Sequencer setup slack, slow and fast with 5 % derate | at least 0 ns | 37.05 ns | worst of both | 37.05 ns | met, routed layout |
| Sequencer hold slack, slow and fast with 5 % derate | at least 0 ns | 0.21 ns | worst of both | 0.21 ns | met, routed layout |
| Sequencer route violations | 0 | 0 | no corner | | met, routed layout |

The fast row cycle is a count of clocks (39 at 20 MHz), so its margin does not move with the corner, and the samples' distance from their settled values is the figure that the corners change. The same run printed the following figures, which gate nothing. The fast-mode current is 7.23 uA to 7.78 uA over the corners and the low-power current 1.50 uA to 1.60 uA. The reset supply draws 0.021 uA a column in fast mode and 0.0038 uA in low-power mode. A fast row's A1 - A2 moves by 0.77 V/V of `vdd_reset`, 0.064 V/V of `vdd` and 0.0027 V/V of `vdd_bias` at tt. The bias lines settle within 1 mV 2.8 us after power-up at tt (2.7 us to 2.9 us over the corners). The model's readout noise lies 3.0 % to 9.5 % from the noise bench's over the corners. All four planted faults were caught: the unwired hold unit failed the core's LVS, the uncut bus load failed the idle-load row, the swapped pixel wire load failed the model's gain row, and the crowbar one clock early failed the sequencer bench.

The readout noise and the row noise are missed because the shared bias gives about 113 uV of each sample. Low-passing `vbn` brought both within their limits in trials, but broke the fast row's settling in every trial, so the bias is as it was. The design notes record the attempts, and every open item, with its reason, is listed in `signoff/pending`. The whole column at the outer corners and the crossings are recorded in `doc/corners.rst` and `doc/crossings.rst`.

## Blocks

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside its device. Estimated wire loads of the schematic blocks sit in `cells/wires/`, one file a block, instantiated by the level above. The readout core has none, since its wiring comes from its extracted layout, and its netlist holds devices only so that it can be compared with the layout.

| Block | Ports | Contents |
|---|---|---|
| pixel | vdd pd rst rd sel col vss | nfet_01v8_lvt reset, follower (W/L 10) and select. The reset drain is the row's `rd` line. |
| column_sink | col vbn vcas fast vss | Cascoded NMOS sink, 0.4 uA, with a 4.0 uA leg switched in by `fast`. |
| column_bias | ibn vbn vcas vbp vdd vss | Mirror reference, cascode bias and bus-load bias from a 1 uA bench current, shared by 128 columns. `vbp` is decoupled to vdd by four 30 um squares of MIM, about 7 pF, which recover faster from the read-start kick than more would. |
| sample_hold | col sh hold vss | nfet_01v8_lvt switch and four 0.5 pF cap_mim_m3_1 units, part of the drawn core. |
| crowbar | hold_s hold_r cb vss | nfet_01v8_lvt switch between the hold nodes, part of the drawn core. |
| output_follower | hold colsel_n bus source vss | pfet_01v8_lvt follower with its bulk on its source, 0.5 pF MIM on the source, pfet_01v8_lvt column switch, part of the drawn core. |
| bus_load | bus vbp colsel_n vdd vss | PMOS load of 8 uA on one bus line from four short W 0.5 L 1 units, cut at its source by a standard-threshold switch on `colsel_n`, with balance units that return its gate charge to `vbp`, and 0.5 pF of MIM that band-limits the follower stage. |
| readout_core | col shs shr cb colsel_n bus_s bus_r vss | Both hold branches, the crowbar, both followers and an equalizer that ties the follower sources together between reads. Drawn in `layout/readout_core.tcl`. |
| row_driver | rst rd sel rst_line rd_line sel_line vdd_reset vdd_logic vss | sky130_fd_sc_hd__buf_4 on each row line of one row. The `rst` and `rd` buffers run from `vdd_reset` and the `sel` buffer from `vdd_logic`. |
| array_load | shared lines and lumped nodes | The other 127 columns as kit devices with m=127, for the benches. `cells/array_load.py` writes it from the block cells, so run it again after you change a block. |
| column | bench top level | 16 pixels, sink, bias, core, two bus loads, the array load and sky130_fd_sc_hd__buf_8 on every column control line. |

## Readout core layout

The readout core is drawn in Magic by one script, `layout/readout_core.tcl`, which places the kit's device generators and wires them by coordinates. `make layout` runs it and writes `build/layout/readout_core.gds`. Every column bench simulates the core as Magic extracts it from that layout, with the capacitance of its wiring, while the other blocks stay schematic.

![Readout core layout, lying on its side with the transistors at the left](doc/readout_core_layout.png)

The core is 20 um wide, the pitch of two 10 um pixels read at top and bottom, and 226.4 um tall. The picture above, drawn from the GDS by `layout/plot_layout.py` (`make layout-picture`), lies on its side, so its left end is the top of the core.

| Part | Placement |
|---|---|
| Hold units | Eight 0.5 pF MIM units of 14 by 17.5 um in one column, ABBA BAAB from the top, so both branches share a centroid. The B units are mirrored, so each unit's bottom-plate strip lies between its top plate and the other branch's strap. |
| Shields | An m4 bar on vss lies between every two top plates. The coupling between `hold_s` and `hold_r` extracts at 0.2 fF. |
| Hold straps | `hold_s` runs up the left edge in m4 and `hold_r` up the right edge. |
| Source capacitors | One unit at each end of the column. The far one, on `source_r`, reaches its follower in metal1 under the vss bottom plates. |
| Transistors | Above the column. The two sampling switches sit side by side in one orientation with the crowbar on the axis between them. The followers and column switches are mirrored about the axis, each in its own n-well, with the equalizer below them on the axis. |
| Ports | `col` on metal3 at the top edge. The row-wide lines `shs`, `shr`, `cb`, `colsel_n`, `bus_s`, `bus_r` and `vss` cross the core on metal2 and are labelled at its left edge. |

The core has its own sign-off, `signoff/readout_core.toml`, of kind analog. It checks the layout against the kit's rules in KLayout and Magic, compares it with `cells/readout_core.spice` in netgen, extracts it, and holds the residual offset of the core alone to its limit.

## Sequencer

The sequencer in `rtl/sequencer.sv` runs from a 20 MHz clock. It scans the rows of a window from `first_row` to `last_row` in a rolling shutter, so you can read a region of interest fast. A row takes 39 clocks (1.95 us) in fast mode and 214 clocks (10.7 us) in low-power mode. The benches run it in ngspice through d_cosim and Icarus Verilog.

| Phase | Fast clocks | Low-power clocks |
|---|---|---|
| `sel` with `shs` | 11 | 88 |
| gap | 1 | 8 |
| `rst`, with `rd` low for its first two clocks | 4 | 4 |
| gap | 1 | 8 |
| `sel` with `shr` | 11 | 88 |
| gap | 1 | 8 |
| column read | 10 | 10 |

The first row starts eight clocks after `rst_n` is released, with the mode and window taken at the seventh. `sel` stays high through the gaps and the reset of its row and is low only during the column read. After the window's last row, or after a row that lies outside a newly taken window, the next row is `first_row`.

The column read runs at the full clock in both modes. `colsel_n` falls at its first clock, `a1_strobe` is high on the fourth, `cb` on the sixth and `a2_strobe` on the eighth, and `colsel_n` rises on the tenth. The falling edge of each strobe is the sampling instant for your next stage, and no switch moves during the clock after it.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 20 MHz clock and active-low asynchronous reset |
| fast | in | Mode pin. It passes a two-flop synchroniser and takes effect at the last clock of a row. |
| first_row, last_row | in | Row window, 4 bits each, synchronised and taken at the last clock of a row if it has held for two clocks, otherwise at the next row. The window may wrap past row 15. |
| rst, rd, sel | out | Row lines, 16 bits each |
| shs, shr, cb, colsel_n | out | Column switches |
| sink_fast | out | The sink's fast leg. It is high in fast mode, and in both modes from the second clock of the gap before each reset until one clock after it, so the reset level does not depend on the mode. |
| fast_row | out | The mode of the current row |
| a1_strobe, a2_strobe | out | Sampling strobes for the next stage |

## Using it

On a fresh machine with the kit under `PDK_ROOT`, two commands do everything. The first installs what is missing and runs the whole column at typical in both modes, printing A1, A2 and A1 - A2 for every row of the photo-charge ramp:

    make setup run

The second runs the tests of the measurement code and the sign-off of every configuration in `signoff/`:

    make test

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

Two longer runs are make targets outside CI. `make -j2 corners` runs the whole column in both modes and the noise estimate at ss_cold and ff_hot, and `make -j4 crossings` runs the linearity and offset benches at the crossings of process, supply and temperature. The settling bench is left out there, at 20 CPU minutes a run, and you can run it at one crossing with `make build/crossings/settling.ss_1v71_0c.txt`. Their last results are recorded in `doc/corners.rst` and `doc/crossings.rst`.

Three more make targets serve the design work. `make model-records` builds the column model at each corner and writes its long records (linearity over many charges, noise against hold capacitance, offset over many columns) into `build/model/`, described in `doc/model.rst`. `make flow` reads the figures of the sequencer's last flow run, and `make datasheet-plots DATASHEET_RUN=folder` redraws the datasheet's plots from a whole sign-off run.

The datasheet, `doc/datasheet.md`, gives the pins, the timing, the electrical characteristics over the corners and the frame time for your array.

## CPU budget

A machine of this kind may have only 2 cores, and CI must end within 120 minutes there, so the whole of `.ci/run` is held to 170 CPU minutes on an idle machine. `.ci/run` prints its elapsed time and the CPU time of its children when it ends. The last whole run, of commit 35edd66 on a clean clone with 8 cores and an otherwise idle machine, took 36 minutes 8 seconds and 210.7 CPU minutes. That is about 105 minutes on 2 cores and misses the budget by about 41 CPU minutes, so the budget is on the list of open items.

The table gives each bench's time in that run, taken from the first and last file of each run folder. Each simulation runs on one thread, so its time is close to its CPU time.

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| offset | 90 | 0.85 | 76.8 |
| column | 1 | 29.0 | 29.0 |
| column_fast | 3 | 9.7 | 29.1 |
| settling | 3 | 9.6 | 28.7 |
| linearity | 3 | 5.3 | 16.0 |
| supply | 3 | 2.6 | 7.7 |
| current | 3 | 1.2 | 3.6 |
| model | 3 | 0.7 | 2.1 |
| startup | 3 | 0.05 | 0.2 |
| noise | 1 | 0.09 | 0.1 |
| sequencer | 1 | 0.1 | 0.1 |
| all column benches | | | 193.3 |

The rest is the build (the sequencer's flow runs on two cores inside `make` and takes about 2 CPU minutes), the tests, the core's own sign-off with its 90 offset samples, and the four faults, which took 158 seconds on 8 cores. The offset bench takes more than a third of the whole. Its three fast rows and two low-power rows are needed because the first reset after the start still carries the history of a saturated row (the open item `array_saturation_lag`), so mending that history is the next step to shorten it.

## Files

| Folder | Contents |
|---|---|
| `cells/` | Block subcircuits, the row driver, the array load and the column top level |
| `rtl/` | Sequencer and its co-simulation wrapper |
| `tb/` | Self-checking bench and reset test of the sequencer |
| `flow/` | Stock OpenROAD flow of the sequencer on sky130hd |
| `benches/` | ngspice benches, one for each bench named in the specification's rows |
| `python/dulco/` | Measurement code that the benches run after each simulation, the column model and its bench, and the reader of the flow's reports |
| `tests/` | Tests of the measurement code, with their cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `layout/` | Magic script of the readout core and the script that draws its picture |
| `crossings/`, `mk/` | Configuration of the crossing runs, and the make targets |
| `doc/` | Datasheet with its plots and their script, the model's description and records, the design review table, design notes and the recorded corner and crossing runs |
