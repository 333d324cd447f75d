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

The figures of the last sign-off run follow here once it has run on this commit.

## Blocks

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside its device. Estimated wire loads sit in `cells/wires/`, one file a block, instantiated by the level above.

| Block | Ports | Contents |
|---|---|---|
| pixel | vdd pd rst rd sel col vss | nfet_01v8_lvt reset, follower (W/L 10) and select. The reset drain is the row's `rd` line. |
| column_sink | col vbn vcas fast vss | Cascoded NMOS sink, 0.4 uA, with a 4.0 uA leg switched in by `fast`. |
| column_bias | ibn vbn vcas vbp vdd vss | Mirror reference, cascode bias and bus-load bias from a 1 uA bench current, shared by 128 columns. `vbp` is decoupled to vdd by 29 pF of MIM. |
| sample_hold | col sh hold vss | nfet_01v8_lvt switch and four 0.5 pF cap_mim_m3_1 units. |
| crowbar | hold_s hold_r cb vss | nfet_01v8_lvt switch between the hold nodes. |
| output_follower | hold colsel_n bus source vdd vss | pfet_01v8_lvt follower with its bulk on its source, 0.5 pF MIM on the source, pfet_01v8_lvt column switch. |
| bus_load | bus vbp colsel_n vdd vss | PMOS load of 5 uA on one bus line, cut at its source by a standard-threshold switch on `colsel_n`, with balance units that return its gate charge to `vbp`. |
| readout_core | col shs shr cb colsel_n bus_s bus_r vdd vss | Both hold branches, the crowbar, both followers and an equalizer that ties the follower sources together between reads. |
| row_driver | rst rd sel rst_line rd_line sel_line vdd_logic vss | sky130_fd_sc_hd__buf_4 on each row line of one row. |
| array_load | shared lines and lumped nodes | The other 127 columns as kit devices with m=127, for the benches. `cells/array_load.py` writes it from the block cells, so run it again after you change a block. |
| column | bench top level | 16 pixels, sink, bias, core, two bus loads, the array load and sky130_fd_sc_hd__buf_8 on every column control line. |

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

The column read runs at the full clock in both modes. `colsel_n` falls at its first clock, `a1_strobe` is high on the fourth, `cb` on the sixth and `a2_strobe` on the eighth, and `colsel_n` rises on the tenth. The falling edge of each strobe is the sampling instant for your next stage, and no switch moves during the clock after it.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 20 MHz clock and active-low asynchronous reset |
| fast | in | Mode pin. It passes a two-flop synchroniser and takes effect at the last clock of a row. |
| first_row, last_row | in | Row window, 4 bits each, synchronised and taken at the last clock of a row. The window may wrap past row 15. |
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

## CPU budget

A machine of this kind may have only 2 cores, and CI must end within 120 minutes there, so the whole of `.ci/run` is held to about 200 CPU minutes. `.ci/run` prints its elapsed time and the CPU time of its children when it ends.

## Files

| Folder | Contents |
|---|---|
| `cells/` | Block subcircuits, the row driver, the array load and the column top level |
| `rtl/` | Sequencer and its co-simulation wrapper |
| `benches/` | ngspice benches, one for each bench named in the specification's rows |
| `python/dulco/` | Measurement code that the benches run after each simulation |
| `tests/` | Tests of the measurement code, with their cases in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `crossings/`, `mk/` | Configuration of the crossing runs, and the make targets |
| `doc/` | Design review table, design notes and the recorded corner and crossing runs |
