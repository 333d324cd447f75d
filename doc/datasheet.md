# Dulco column readout datasheet

Dulco is a column readout IP for CMOS image sensors on SKY130. It reads one column of 3T pixels with crowbar double sampling and holds the column's fixed-pattern offset well under 1.5 mV sigma without any trim. A column draws about 1.5 uA in its low-power scan and about 7.5 uA when you read fast. It runs from 1.71 V to 1.89 V at 0 C to 70 C, and the `fast` pin of the sequencer selects the mode.

## Design

The pixel follower drives the column line, which a cascoded current sink loads. The column line is sampled onto two 2 pF MIM hold capacitors, first the signal (`shs`) and then, after the pixel reset, the reset level (`shr`). Two PMOS source followers read both capacitors onto the column's own bus pair, and the difference is A1. The crowbar switch then shorts the two capacitors, and a second read gives A2. Your next stage takes A1 - A2, in which the offsets of the column's own followers and switches cancel. The pixel follower's offset is common to both samples and cancels too. Pixel reset kTC does not cancel, because the two samples come from different resets.

```
 pd ──┤pixel x16├── col ──┬── column_sink ─── vbn, vcas ── column_bias (one for 128 columns)
                          │                                      │ vbp
                          └── readout_core                       │
                               ├ sample_hold S ─ hold_s ─┬─ output_follower S ── bus_s ── bus_load
                               │                crowbar  │
                               └ sample_hold R ─ hold_r ─┴─ output_follower R ── bus_r ── bus_load
 sequencer ── kit buffers ── rst[15:0] rd[15:0] sel[15:0] shs shr cb colsel_n sink_fast
```

In low-power mode the sink draws 0.4 uA, and `sink_fast` switches a second leg of 4.0 uA in for fast mode and for every pixel reset. Each bus line has an 8 uA PMOS load that conducts only while its column is read, and 0.5 pF of MIM that band-limits the follower stage. One bias block serves 128 columns from a 1 uA reference current. The sequencer is synchronous logic that runs from a 20 MHz clock.

The readout core holds both hold branches, the crowbar switch, both output followers and an equalizer between the follower sources. It is drawn in Magic from the kit's device generators and is 20 um wide and 226.4 um tall, so it fits the pitch of two 10 um pixel columns read at the top and the bottom of the array. Each hold capacitor is four 0.5 pF units, placed ABBA BAAB in one column so that both branches share a centroid. The picture lies on its side, with the top of the core at its left end.

![Readout core layout](readout_core_layout.png)

## Pins

You connect the column through the ports of `cells/column.spice`. In the benches this cell also carries the lumped load of the other 127 columns on every shared line.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | Analog supply of the pixels, sink, readout core and bus loads, 1.71 V to 1.89 V |
| vdd_bias | supply | Supply of the shared bias block |
| vdd_logic | supply | Supply of the kit buffers on the column control lines and of the `sel` row drivers |
| vdd_reset | supply | Supply of the `rst` and `rd` row drivers, which sets the pixels' reset level. It is a port of the row drivers, which sit outside `column.spice`. |
| vss | ground | Common ground |
| ibn | in | Bias reference current of 1 uA, one for 128 columns |
| pd0 to pd15 | analog | Floating diffusions of the 16 pixels, where the photodiodes connect |
| rst_line0 to rst_line15 | in | Pixel reset lines from the row drivers (sky130_fd_sc_hd__buf_4) |
| rd_line0 to rd_line15 | in | Reset drain lines from the row drivers |
| sel_line0 to sel_line15 | in | Row select lines from the row drivers |
| shs, shr, cb, colsel_n, sink_fast | in | Sequencer outputs, buffered inside the column by sky130_fd_sc_hd__buf_8 onto lines that all 128 columns share |
| bus_s, bus_r | out | Bus pair to your next stage. Each line is specified with 0.5 pF of bus wiring and 0.2 pF of next-stage input. |

The sequencer in `rtl/sequencer.sv` drives the column and the row drivers.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 20 MHz clock |
| rst_n | in | 1 | Active-low asynchronous reset. Reset leaves every row deselected, every `rd` high and every switch open. |
| fast | in | 1 | Mode pin, high for fast mode. It passes a two-flop synchroniser and takes effect at the last clock of a row. |
| first_row, last_row | in | 4 each | Row window, synchronised and taken at the last clock of a row if it has held for two clocks, otherwise at the next row. The window may wrap past row 15. |
| rst, rd, sel | out | 16 each | Row lines, one bit a row |
| shs, shr | out | 1 each | Signal and reset sample switches |
| cb | out | 1 | Crowbar switch |
| colsel_n | out | 1 | Column select, low while the column is read |
| sink_fast | out | 1 | Fast leg of the sink. It is high in fast mode, and in both modes from the second clock of the gap before each reset until one clock after it. |
| fast_row | out | 1 | Mode of the current row |
| a1_strobe, a2_strobe | out | 1 each | Sampling strobes for your next stage |

## Operation

The sequencer scans the rows of its window in a rolling shutter. Each row is selected, its signal is sampled with `shs`, the pixel is reset, its reset level is sampled with `shr`, and the row is deselected. The column is then read. Low-power mode stretches each sample phase and gap eightfold with a clock enable. The pixel reset and the column read keep their length in both modes, so the reset level does not depend on the mode and the bus loads conduct for the same short read.

| Phase | Fast clocks | Low-power clocks |
|---|---|---|
| `sel` with `shs` | 11 | 88 |
| gap | 1 | 8 |
| `rst`, with `rd` low for its first two clocks | 4 | 4 |
| gap | 1 | 8 |
| `sel` with `shr` | 11 | 88 |
| gap | 1 | 8 |
| column read | 10 | 10 |
| row cycle | 39 clocks, 1.95 us | 214 clocks, 10.7 us |

Holding `rd` low for the first two clocks of the reset flushes the floating diffusion to near ground, so every soft reset that follows starts from the same level whatever the pixel held before.

| Clock of the column read | Event |
|---|---|
| 1 | `colsel_n` falls and the bus loads start to conduct |
| 4 | `a1_strobe` is high, and its falling edge is the A1 sampling instant |
| 6 | `cb` is high and shorts the hold capacitors |
| 8 | `a2_strobe` is high, and its falling edge is the A2 sampling instant |
| 10 | `colsel_n` rises |

You sample A1 and A2 as V(bus_r) - V(bus_s) at the falling edges of `a1_strobe` and `a2_strobe`. No switch moves during the clock after either edge. A1 - A2 grows with light.

### Frame time

The sequencer adds no clock between rows, also where it wraps from the last row of the window to the first. The frame time is therefore the number of rows times the row cycle. The sequencer in this release addresses 16 rows, and a taller array needs a wider row counter. The lines for 480 and 1080 rows show what the same row cycle gives for such an array.

| Rows | Fast frame time | Fast frame rate | Low-power frame time | Low-power frame rate |
|---|---|---|---|---|
| 16 | 31.2 us | 32 050 frames/s | 171.2 us | 5 840 frames/s |
| 480 | 936 us | 1 068 frames/s | 5.136 ms | 195 frames/s |
| 1080 | 2.106 ms | 475 frames/s | 11.556 ms | 86.5 frames/s |

Because the window is a synchronised input, you can also read a region of interest in fast mode by narrowing `first_row` and `last_row`. The frame time is then the window's rows times 1.95 us.

## Electrical characteristics

Every figure in the tables and plots of this section comes from the whole sign-off run of commit 35edd66, made by `.ci/run` on a clean clone. In the column benches the readout core was simulated as extracted from its layout, with the capacitance of its wiring. The other blocks were simulated from their schematic netlists with estimated wire loads and the lumped load of the other 127 columns. Such a figure is marked "extracted core". The core alone was simulated wholly from its extracted layout, which is marked "extracted". The model rows are marked "model", and the sequencer's rows name the RTL or the routed layout.

Min and max are the least and the greatest figure of the three corners, and typ is the figure at tt. A row that the sign-off runs at tt alone shows only its typ.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.71 V | 0 C | high |
| ff_hot | fast | 1.89 V | 70 C | low |

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Conversion gain at the output, fast mode | 9.42 (ss_cold) | 10.77 | 12.53 (ff_hot) | uV/e- | none | 35edd66, extracted core |
| Conversion gain at the output, low-power mode | | 11.03 | | uV/e- | none | 35edd66, extracted core |
| Transfer error, whole column in both modes | | 0.62 | | % | at most 2 | 35edd66, extracted core |
| Transfer error, fast mode | 0.57 (tt) | 0.57 | 0.58 (ss_cold) | % | at most 2 | 35edd66, extracted core |
| Linear differential output range | 372 (ss_cold) | 511 | 658 (ff_hot) | mV | at least 200, stretch 300 | 35edd66, extracted core |
| Linearity error over the first 200 mV | 0.30 (ff_hot) | 0.34 | 0.43 (ss_cold) | % | at most 2 | 35edd66, extracted core |
| Dark column level | 0.466 (ss_cold) | 0.617 | 0.782 (ff_hot) | V | none | 35edd66, extracted core |
| Residual offset of A1 - A2, fast mode, sigma of 30 samples | 0.084 (ss_cold) | 0.105 | 0.114 (ff_hot) | mV | at most 1.5 | 35edd66, extracted core |
| Residual offset of A1 - A2, low-power mode, sigma of 30 samples | 0.075 (ss_cold) | 0.165 | 0.28 (ff_hot) | mV | at most 1.5 | 35edd66, extracted core |
| Raw A1 offset, fast mode, sigma of 30 samples | 4.02 (ss_cold) | 4.14 | 4.24 (ff_hot) | mV | none | 35edd66, extracted core |
| Raw A1 offset, low-power mode, sigma of 30 samples | 3.95 (ss_cold) | 4.12 | 4.25 (ff_hot) | mV | none | 35edd66, extracted core |
| Residual offset of the core alone, sigma of 30 samples | 0.063 | | 0.094 (ff_hot) | mV | at most 1.5 | 35edd66, extracted |
| Row cycle, low-power mode | 10.7 | 10.7 | 10.7 | us | at most 16 | 35edd66, extracted core |
| Largest distance of a low-power sample from its settled value | 0.052 (ss_cold) | 0.057 | 0.096 (ff_hot) | mV | at most 1 | 35edd66, extracted core |
| Row cycle, fast mode | 1.95 | 1.95 | 1.95 | us | at most 2 | 35edd66, extracted core |
| Largest distance of a fast sample from its settled value | 0.066 (ss_cold) | 0.081 | 0.15 (ff_hot) | mV | at most 1 | 35edd66, extracted core |
| Supply current per column, low-power mode | 1.50 (ss_cold) | 1.55 | 1.60 (ff_hot) | uA | at most 2 at tt, stretch 1 | 35edd66, extracted core |
| Supply current per column, fast mode | 7.23 (ss_cold) | 7.49 | 7.78 (ff_hot) | uA | at most 10 at tt | 35edd66, extracted core |
| Readout noise, fast mode, estimate from .noise and sampled kT/C | | 244 | | uV rms | at most 200, missed | 35edd66, extracted core |
| Conversion gain of the model, fast mode | 9.40 (ss_cold) | 10.75 | 12.52 (ff_hot) | uV/e- | none | 35edd66, model |
| Model conversion gain against the transistors (model_gain) | 0.064 (ff_hot) | 0.16 | 0.16 (tt) | % | within 2 | 35edd66, model against extracted core |
| Logic supply's share of the column current, low-power mode | 1.06 (ss_cold) | 1.14 | 1.23 (ff_hot) | % | none | 35edd66, extracted core |
| Logic supply's share of the column current, fast mode | 1.07 (ss_cold) | 1.14 | 1.22 (ff_hot) | % | none | 35edd66, extracted core |

The row cycle is a count of clocks, so it is the same at every corner. What the corners change is how close each held sample lies to its settled value, which is the same pixel charge sampled with the phase held open, four times its length in low-power mode and ten times in fast mode. The supply current counts the analog supply of the column with its two bus loads and one 128th of the shared bias, averaged over whole rows. Its limit holds at typical, and the figures at the other two corners are printed only. The low-power current misses the stretch target of 1 uA.

The column's behaviour across rows and modes is held to rows of the project's own. These ran at tt, except the idle bus load and the `vbp` rows, which ran at every corner.

| Parameter | Figure | Limit | Source |
|---|---|---|---|
| Dark row after a bright row against a steady dark row, worst of both modes | 0.66 mV | at most 1 mV | 35edd66, extracted core |
| First zero-charge row after a mode change, worst of both directions | 0.39 mV | at most 1 mV | 35edd66, extracted core |
| Changes of `fast_row` inside a row | 0 | 0 | 35edd66, extracted core |
| Bus load current between reads, worst corner (ff_hot) | 0.0097 uA | at most 0.01 uA | 35edd66, extracted core |
| `vbp` at the A2 strobe against its level between reads, worst corner (ss_cold) | 0.29 mV | at most 1 mV | 35edd66, extracted core |
| Core DRC and LVS | no violation, 18 devices and 8 ports match | clean, match | 35edd66, layout |

The sequencer's rows come from its own bench in Icarus and from the kit's stock OpenROAD flow on sky130hd, timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate. They have no process corner of the column.

| Row | Figure | Limit | Source |
|---|---|---|---|
| Sequencer bench and reset test failures (sequencer_bench) | 0 | 0 | 35edd66, RTL in Icarus |
| Sequencer setup slack, worst of slow and fast with 5 % derate (sequencer_setup_slack) | 37.05 ns | at least 0 ns | 35edd66, routed layout |
| Sequencer hold slack, worst of slow and fast with 5 % derate (sequencer_hold_slack) | 0.21 ns | at least 0 ns | 35edd66, routed layout |
| Sequencer route violations (sequencer_route) | 0 | 0 | 35edd66, routed layout |

### Transfer

A1 - A2 follows the photo-charge on a straight line in both modes. At tt the gain in low-power mode is 2.4 % higher than in fast mode. Part of that difference already lies in the gain from the floating diffusion to the hold node, which the settling bench gives as 0.868 in low-power mode and 0.857 in fast mode, where the pixel follower runs at 0.4 uA and 4.4 uA.

![A1 - A2 against photo-charge at tt](datasheet_transfer.png)

### Settling

The plot shows the hold nodes of one full-scale fast row from the settling bench. The signal sample falls by about 0.41 V and lies within 1 mV of its level at the sampling instant for the last 200 ns before `shs` opens.

![Hold nodes of a full-scale fast row at tt](datasheet_settling.png)

### Offset

The plot shows the residual offset of each of the 30 mismatch samples at each corner. The specification's row judges the sigma. The mean is a systematic offset, the zero-signal output. The signal sample holds the photodiode's dark current, integrated from the pixel's reset in the previous frame to its read, while the reset sample does not, so the zero-signal output grows with the frame time. The offset bench reads row 0 alone, so its frame is one row. Over that 10.7 us frame the mean reaches 1.52 mV in low-power mode at ff_hot. When hot the dark current adds about 0.15 mV/us of frame time at the output, and you scale it by the frame times under Frame time to plan the black level of a whole window.

![Residual offset histogram](datasheet_offset.png)

### Noise

The noise is an estimate, because ngspice has no periodic noise analysis. Each stage's noise comes from a .noise run of the circuit as it stands in that phase, integrated from 100 kHz, with the selected floating diffusion held at its reset level. For the sampling and crowbar phases this gives the sampled kT/C of the hold capacitors together with the noise of the column line. Each stage is counted as often as the readout samples it, for example the output followers in both reads. Pixel reset kTC is left out. The estimate of 244 uV misses the limit of 200 uV. The sampling stage gives 142 uV a sample, and 113 uV of that comes from the shared bias, which is the same in all 128 columns of a row, so the row noise, the shared lines' part, is 159 uV against a project limit of 40 uV. The crowbar gives 57 uV and each read 89 uV, with 0.5 pF on each bus line band-limiting the follower stage.

![Readout noise breakdown at tt](datasheet_noise.png)

### Logic supply

The current bench prints the logic supply apart. It feeds the kit buffers on the column control lines, which all 128 columns share, and the `sel` buffers of the scanned row, and its share is taken over 128 columns as the bias is. It is 1.1 % of the column's current with it in both modes at tt. The reset supply, which feeds the `rst` and `rd` buffers, draws 0.021 uA a column in fast mode and 0.0038 uA in low-power mode at tt. The supply current figures above leave both out. The sequencer itself runs in Icarus during the benches, so its flip-flops draw no simulated current.

### Supply sensitivity

The supply bench steps each supply by 10 mV inside the integration of a fast row, after the reset that starts it and before the reset that ends it, and prints the change of that row's A1 - A2 per volt.

| Supply | ss_cold | tt | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| `vdd_logic` | 0.00014 | 0.00013 | 0.00053 | at most 0.02 V/V | 35edd66, extracted core |
| `vdd_reset` | 0.77 | 0.77 | 0.77 | none | 35edd66, extracted core |
| `vdd` | 0.054 | 0.064 | 0.077 | none | 35edd66, extracted core |
| `vdd_bias` | 0.0025 | 0.0027 | 0.0031 | none | 35edd66, extracted core |

The reset level follows `vdd_reset` almost one to one, because the high level of `rd` sets it. Its two samples come from two different resets, so noise on `vdd_reset` above 100 kHz reaches A1 - A2 as 0.77 times the square root of 2 of its rms value. To keep that part under 20 uV, which adds less than 1 % to the readout noise, keep the noise of `vdd_reset` under 18 uV rms in that band. Ripple on the logic supply reaches the output at under 0.001 V/V, since only `sel` runs from it.

## Crossings

The sign-off corners pair slow transistors with low supply and cold, and fast ones with high supply and hot. The other combinations that the specification's ranges allow were run with `make -j4 crossings`, outside CI, on commit 8373236. That run simulated the schematic with estimated wire loads and the array load, before the core was drawn, and it integrated with the trapezoidal method, which the sign-off has since replaced with Gear's method. It ran the linearity bench and the offset bench without mismatch at ten crossings. The settling bench was not run at any crossing. The full table is in `doc/crossings.rst`.

| Figure | Worst crossing | Figure there | Limit |
|---|---|---|---|
| Linear range | fs, 1.71 V, 0 C | 359 mV | at least 200 mV |
| Linearity error | fs, 1.71 V, 0 C | 0.47 % | at most 2 % |
| Dark column level | fs, 1.71 V, 0 C | 0.445 V | none |
| Zero-signal output, fast mode, one-row frame | fs, 1.71 V, 70 C | 0.64 mV | none |
| Zero-signal output, low-power mode, one-row frame | ff, 1.71 V, 70 C | 1.55 mV | printed against 1.5 mV, missed |

The zero-signal output is a systematic offset, not the sigma that the offset row judges. The offset bench reads row 0 alone, so these figures hold for a frame of one row. At 70 C in low-power mode it is 1.30 mV to 1.55 mV over that 10.7 us frame. It holds the dark current that the signal sample integrates from the pixel's reset to its read, about 0.15 mV/us at the output, so in a scan it grows with the frame time.

## Open items

The following items stand open in `signoff/pending`. No release is cut while a binding row is open.

| Item | State |
|---|---|
| Readout noise (readout_noise) | Missed. 244 uV at tt against 200 uV. Low-passing the shared bias reached 170 uV to 174 uV in trials but broke the fast row's settling. |
| Row noise (row_noise) | Missed. 159 uV at tt against 40 uV, nearly all of it the shared bias. |
| History of a row saturated in every column | About 4 mV at tt in its next frame, from an offset bench on the schematic. No row holds this case yet. |
| First fast read after low-power mode at ff_hot | 1.31 mV from a steady fast read with row 0 read alone (make corners on 35edd66, extracted core), from dark current over the longer low-power row. In a scan the first fast read integrates up to a whole low-power frame, so the difference grows with the rows in the window. The row mode_change_first_row holds tt only. |
| Zero-signal output in low-power mode at 70 C | 1.30 mV to 1.55 mV for a one-row frame of 10.7 us (make crossings, schematic). It holds the dark current integrated over the frame, which grows by about 0.15 mV/us of frame time at the output. |
| Tiling of the readout core | The bus pair still crosses the drawn core, so cores placed side by side join their bus pairs, and one core's `hold_r` strap faces the next core's `hold_s` strap. Place one core alone until this is closed. |

## Plots

You redraw the four plots from any whole sign-off run with `make datasheet-plots DATASHEET_RUN=folder`, where the folder holds the run's `dulco` and `readout_core` results (by default `build/signoff`). The script names the run after the commit whose files equal every source input that the run recorded, and it stops without drawing if an input is missing or cannot be read. For a run that lies outside a git clone, you give the name yourself with `python3 doc/plot_datasheet.py folder --name NAME`.
