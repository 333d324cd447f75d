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
 sequencer (SystemVerilog, co-simulated) ── kit buffers ── rst[15:0] rd[15:0] sel[15:0] shs shr cb colsel_n fast_row
```

## Results

Every figure below comes from `signoff run signoff/dulco.toml` inside `.ci/run`, run once on a clean clone of commit a6b52ab. Every block was simulated from its schematic netlist with estimated wire loads; nothing is drawn or extracted yet. The figure at tt is given, and the worst corner beside it where the row is held at every corner. The offset rows are the sigma of 30 fixed-seed mismatch samples.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Transfer error, whole column, both modes (function_typical) | at most 2 % | 0.66 % | tt only | met |
| Transfer error, fast mode (function_corners) | at most 2 % | 0.45 % | 0.73 % at ff_hot | met |
| Residual offset of A1 - A2 at zero signal | at most 1.5 mV sigma | 0.27 mV | 0.37 mV at ff_hot | met |
| Raw A1 offset, printed beside it | no limit | 2.86 mV | 2.90 mV at ff_hot | printed |
| Linear differential output range | at least 200 mV | 533 mV | 411 mV at ss_cold | met |
| Linearity error over the first 200 mV | at most 2 % | 0.64 % | 0.65 % at ff_hot | met |
| Linear range, stretch | at least 300 mV | 533 mV | 411 mV at ss_cold | met |
| Row cycle, low-power mode, samples within 1 mV | at most 16 us | 13.8 us | 13.8 us | met |
| Row cycle, fast mode, samples within 1 mV | at most 2 us | 1.90 us | 1.90 us | met |
| Supply current per column, low-power mode | at most 2 uA | 1.39 uA | tt only | met |
| Supply current per column, fast mode | at most 10 uA | 8.45 uA | tt only | met |
| Supply current, low-power mode, stretch | at most 1 uA | 1.39 uA | tt only | missed |
| Readout noise, fast mode, estimate from .noise and sampled kT/C | at most 200 uV rms | 194 uV | tt only | met |
| Model conversion gain | within 2 % | | | not built |
| Sequencer bench failures | 0 | | | not built |
| Sequencer setup and hold slack | at least 0 ns | | | not built |
| Sequencer route violations | 0 | | | not built |

The same run also printed the rows that the specification holds to typical at the other corners. The whole column in both modes has a transfer error of 0.96 % at ff_hot. At ff_hot the supply current is 2.41 uA in low-power mode and 10.3 uA in fast mode, and the noise estimate is 217 uV. These figures gate nothing. Every open item, with its reason, is listed in `signoff/pending`.

## Blocks

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside its device. Estimated wire loads sit in `cells/wires/`, one file a block, instantiated by the level above.

| Block | Ports | Contents |
|---|---|---|
| pixel | vdd pd rst rd sel col vss | nfet_01v8_lvt reset, follower (W/L 10) and select. The reset drain is the row's `rd` line. |
| column_sink | col vbn vcas fast vss | Cascoded NMOS sink, 0.4 uA, with a 2 uA leg switched in by `fast`. |
| column_bias | ibn vbn vcas vbp vdd vss | Mirror reference and cascode bias from a 1 uA bench current, shared by 128 columns. |
| sample_hold | col sh hold vss | nfet_01v8_lvt switch and four 0.5 pF cap_mim_m3_1 units. |
| crowbar | hold_s hold_r cb vss | nfet_01v8_lvt switch between the hold nodes. |
| output_follower | hold colsel_n bus vdd vss | pfet_01v8_lvt follower with its bulk on its source, 0.5 pF MIM on the source, pfet_01v8_lvt column switch. |
| bus_load | bus vbp fast vdd vss | PMOS load on one bus line, 2 uA, and 10 uA in fast mode. It conducts only while the column switch is on. |
| readout_core | col shs shr cb colsel_n bus_s bus_r vdd vss | Both hold branches, the crowbar and both followers. |
| column | bench top level | 16 pixels, sink, bias, core, two bus loads and sky130_fd_sc_hd buffers on every control line. |

The sequencer in `rtl/sequencer.sv` runs from a 20 MHz clock. A row takes 38 clocks (1.90 us) in fast mode and 276 clocks (13.8 us) in low-power mode. The benches run it in ngspice through d_cosim and Icarus Verilog.

## Using it

On a fresh machine with the kit under `PDK_ROOT`, two commands do everything. The first installs what is missing and runs the whole column at typical in both modes, printing A1, A2 and A1 - A2 for every row of the photo-charge ramp:

    make setup run

The second runs the tests of the measurement code and the sign-off of every configuration in `signoff/`:

    make test

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | Block subcircuits and the column top level |
| `rtl/` | Sequencer and its co-simulation wrapper |
| `benches/` | ngspice benches, one for each bench named in the specification's rows |
| `python/dulco/` | Measurement code that the benches run after each simulation |
| `tests/` | Tests of the measurement code, with their cases in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Design review table and design notes |
