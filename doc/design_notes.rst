Design notes
============

Each note records a failure met while designing the column, what caused it and how it was fixed. Every figure comes from a schematic simulation in ngspice with the kit's combined models and the estimated wire loads. Block figures come from block-level runs made while designing, which are not kept in the project. Column figures come from ``signoff sim`` runs of the project's benches, and the settling and transfer figures match the sign-off run that the README's results table names.

Output follower gain was low and bent
-------------------------------------

The first output follower had a gain of 0.70 to 0.94 across the hold range. The column switch lost overdrive at low bus levels, and its body effect made its drop depend on the signal. The switch is now W 16 with its bulk on the bus, and the follower is L 1 instead of 0.5. The gain from the hold node to A1 - A2 is then 0.98 to 0.995 at every corner, with a worst deviation of 0.46 mV over 300 mV at ss_cold.

Bus load leaked in low-power mode
---------------------------------

With an lvt switch in the fast leg, the bus load still carried 2.28 uA in low-power mode at ff_hot, because the open switch leaked about 0.25 uA. A standard-threshold switch of W 4 and L 0.5 removed the leak and kept the load's compliance.

Bus load bias droops when every column reads at once
----------------------------------------------------

Each bus load switched from zero current into saturation when its column switch closed, and the gate charge of its units pulled the shared ``vbp`` line down by about 80 mV. The first build's benches carried one column on its own bias, so they did not show it. The column benches now carry the other 127 columns on every shared line (``cells/array_load.spice``), ``vbp`` has a 5 uA diode that copies one load and 29 pF of MIM decoupling to vdd, and balance units on ``colsel_n`` return most of the gate charge. The current bench prints what is left at each strobe (``vbp_step_mv``, ``vbp_settled_mv``). It does not yet settle inside the read, which is on the list of open items.

Hold nodes are lifted when the read starts
------------------------------------------

When ``colsel_n`` falls, each follower source jumps from near its gate to the hold level plus Vsg, and the follower's gate capacitance lifts the hold node by 10 to 15 mV. The lift is common to both branches, so it cancels in A1 - A2 to first order. It raises the hold-to-output gain by about 2 % and makes the fast and low-power gains differ by about 0.5 % at tt, and its mismatch is the largest part of the low-power residual offset (0.40 mV sigma over 10 seeds, against 0.17 mV in fast mode).

Flushed reset still kept some history
-------------------------------------

With a short reset device the 50 ns flush pulled the floating diffusion down, but the column line recharged during the soft part of the reset and coupled into the floating diffusion through the follower's gate-source capacitance. A bright pixel then reset 1.4 mV away from a dark one at tt in fast mode. A longer, weaker reset device (W 0.42, L 1) stays in strong inversion while the column recharges and brings the difference to 0.5 mV. With the array load on the row lines the fast-mode lag of the column bench was 1.37 mV at tt with a one-clock flush. The flush now holds ``rd`` low for two clocks, so the column line reaches the bottom before the soft reset starts in both modes.

Mirror ratios were off by up to 22 %
------------------------------------

The sink legs were first drawn as one narrow and one wide device. The kit's models fall into different bins at W 1.6 and W 16, and the ratio came out 22 % off. Every leg is now built from equal units of W 1.6 and L 0.5.

gmin discharged the floating diffusions
---------------------------------------

With ngspice's default gmin of 1e-12 S on each junction, a floating diffusion lost charge at about 0.3 pA, which looked like dark current. The sign-off configuration sets gmin to 1e-15 S for every simulation.

Cascode bias recovered slowly
-----------------------------

When every column line in the array drops at once, the shared ``vcas`` line is kicked and recovers slowly from a weak feed. Feeding the ``vcas`` and ``vbn`` diodes with 4 uA copies of the reference cut the dark-column settling in a 128-column block run from 424 ns to 229 ns.

The co-simulation stalled on a wide output port
-----------------------------------------------

A sequencer wrapper with one 55-bit output vector made ngspice hang at the first step. ngspice's Icarus interface keeps one 32-bit value per port, so any wider port stalls the run. The wrapper now has two output vectors of 32 and 23 bits.

Dark current looked like a settling error at ff_hot
---------------------------------------------------

The settling bench compares each sample with the same row read again with its sample phases held ten times longer. At ff_hot the kit photodiode leaks about 2 pA, so every floating diffusion drifts by about 0.2 mV/us, and the held-open rows came out 10.3 mV (low power) and 1.4 mV (fast) away from the normal rows, although the column had settled. The first fix fitted the drift over the held-open phase and extrapolated it back, which could hide a real settling tail. Each held sample is now referred to its own floating-diffusion voltage at its sampling instant, through the floating-diffusion-to-hold gain measured in the same run, and the held-open value must itself move less than 0.2 mV over the second half of its phase.

The first frame after a mode change was offset
----------------------------------------------

A frame read in one mode carries signal samples whose pixels were reset in the row cycle before, and the reset level depended on the sink current while the reset released. The first low-power frame after fast mode read about 19 mV low at zero charge. The sequencer's ``sink_fast`` output now runs the sink's fast leg through every reset in both modes. Switched on with ``rst`` alone it still left 4 mV, because the fast legs of all 128 columns switch at once and kick the shared ``vbn`` line during the flush. ``sink_fast`` therefore rises on the second clock of the gap before the reset, which gives ``vbn`` seven clocks to recover in low-power mode, and falls one clock after the reset. In the offset bench at tt the first low-power read after fast mode then lies within 0.2 mV of a steady one. It costs about 0.3 uA in low-power mode.

Cutting the bus loads at their source kicked vbp
------------------------------------------------

A load cut at its source forms its channel again when the cut switch closes and draws gate charge from ``vbp``, which 256 loads share. In a block run ``vbp`` rose 86 mV and was still 56 mV off at A2. Balance units with drain and source on ``colsel_n`` lose the same channel charge as the load units gain, and the MIM decoupling and a stronger diode hold the rest to a few millivolts.

The bus did not settle at 3 uA a line
-------------------------------------

Between reads each follower's source capacitor discharges through the follower. At the read start it shares charge with the floating bus, which must then slew up by about 0.3 V. With 3 uA loads the bus was 7 to 11 mV short of its final value at A1 in block runs at tt. The loads draw 5 uA a line in both modes, and the read runs at the full clock in both, so the read itself is the same in both modes.

A bright row left lag through the follower sources
--------------------------------------------------

Each follower's source idled where the previous read left it, and its bulk is that source. At the next read start the follower's gate lifted its hold node by an amount that depended on the previous row, which left 2.6 mV of lag after a bright row at tt. An lvt equalizer ties both follower sources together between reads.

The co-simulation reported time reversals
-----------------------------------------

With the array load, ngspice rejected time steps across clock edges after the Icarus sequencer had already advanced, and printed "time reversal" errors, which void a run. A 20 ns largest step gave 33 such errors in a three-row run, 5 ns gave 4, and 4 ns and 3 ns gave none, so every transient bench steps at most 3 ns. A digital clock source in place of the analog one ran three times faster but reversed time even at 5 ns steps.

The resampled supply current missed spikes
------------------------------------------

The supply draws spikes of a few ns at the ``colsel_n`` edges, which the 5 ns grid of ``linearize`` does not resolve, and the bias current read 2.4 uA instead of 15 uA. The current bench integrates each supply's charge before it resamples the run, and the figure is taken from the charges.

The full-scale fast signal sample did not settle
------------------------------------------------

Stepping the settling bench to about 410 mV at the output moves the hold node down by about 0.48 V, which the sink slews onto about 2.1 pF. With the 2.4 uA fast sink the first fast row after a low-power row, which starts from the higher low-power dark level, lay 2.5 mV from its settled value at tt. The fast leg now has ten mirror units (4.0 uA), with a wider cascode at the same current density as the vbn diode's.

Idle row drivers dominated the run time
---------------------------------------

The 48 row-line buffers are 450 of the column's 700 transistors. In the offset bench, which reads row 0 alone, the 45 idle ones changed no figure by more than 0.002 mV but took 60 % of the run. That bench and the current bench park rows 1 to 15 on kit tie cells, and every other bench drives all 16 rows.

A saturated row leaves history in its next reset
------------------------------------------------

Every bench starts from an operating point in which every floating diffusion of the array sits near ground, as in a row that is saturated in every column. The first reset after it lies about 4 mV away from a steady reset at tt, also with a flush of one or three clocks and also with 5 us of settled bias before the first row. Starting the 127 lumped floating diffusions of row 0 at 1.1 V instead brought it to 0.8 mV, so the history passes from the other columns' pixels through the shared row lines. The offset and linearity benches discard the first valid read or frame. The column bench's lag figure lights only the bench column, so the history of a row lit in every column is not held to a row yet, and it is on the list of open items.

Some offset samples stalled with trapezoidal integration
--------------------------------------------------------

In the first CI run of the array-true column, four of about 70 offset samples (tt seeds 1, 23 and 25, ss_cold seed 23) were still running after 8 to 25 minutes, where the others took under two minutes. Seed 23 at tt stalled in every repeat between 520 ns and 560 ns, when ``sink_fast`` first switches the fast legs of the bench sink and of the 127 lumped sinks on while no row is selected. The stall needed the sign-off's ngspice settings (HSPICE-compatible parsing), and the same deck ran through without them. With Gear's integration method seed 23 reached 600 ns in 2 s, and seeds 1, 23 and 25 each finished in about 50 s. Seed 2, which finished with both methods, moved by less than 0.03 mV in either mode. The sign-off and crossing configurations integrate with Gear's method.

With Gear's method the second CI run no longer stalled, but five of the 90 offset samples (tt seeds 7 and 17, ss_cold seeds 7, 17 and 23) stopped with a time step too small, four of them at 527 ns, when ``sink_fast`` first rises, and one at the start of the second row. Neither more Newton iterations, a shunt resistance or capacitance on every node, a larger gmin, initial conditions on the floating diffusions, nor the lumped devices' mismatch scaled to the average of 127 columns helped. A relative tolerance of 2e-3 instead of 1e-3 let the four samples that were tried run through, and moved the residual of seed 2 by 0.07 mV. The offset bench alone sets it, since the nominal benches ran through at 1e-3 at every corner.

Core bench crept with its pixel held in reset
---------------------------------------------

The core bench feeds the drawn core from a real pixel, sink and column line, with the pixel held in reset so that both branches sample one steady level. With the reset drain on the supply, the floating diffusion sat in the soft-reset tail at 1.61 V, put the column at 0.90 V instead of the 0.66 V dark level, and kept creeping through the run. With the drain 0.5 V below the supply the reset switch conducted so little at ss_cold that the kick of the select switch alone moved the residual by about 4.5 mV, and the reads were not steady by the fourth row. The drain now sits 0.6 V below the supply, where the switch conducts about 0.5 uS at ss_cold and the third read lies within 1 uV of the fourth. The column then sits about 110 mV below the dark level at tt, a dim signal.

Core residual needed a tighter tolerance
----------------------------------------

The core's residual is a few hundred microvolts between nodes near 1 V. At ngspice's default relative tolerance one ff_hot mismatch sample moved its column level by 3 mV and its last two reads differed by 39 uV. At 1e-4 and 3e-5, single ss_cold samples were still off by 15 uV and 5 uV. The core bench runs at 1e-5, where the reads lie within 0.2 uV of a run at 3e-6, in about 1.8 times the time.

The core alone shows a fixed residual from follower coupling
------------------------------------------------------------

The core bench gives a mean residual of about 0.69 mV at tt (0.48 mV to 1.0 mV over the corners), which the sigma row does not count. Between reads the equalized follower sources fall by tens of millivolts, and the followers' gate-source capacitance carries about 1.5 % of that into the hold nodes. ``hold_s``, sampled 17 clocks before ``hold_r``, follows it for longer. Across mismatch samples the residual follows the follower offset with a slope of 1.3 % to 1.7 %, and only 6 to 14 uV of its spread is left once that is removed. No change was made, since the spread stays far under its limit.

Row window could be taken half changed
--------------------------------------

Each bit of ``first_row`` and ``last_row`` passes its own two-flop synchroniser. A window that changed at a clock edge could reach the synchronisers' outputs as a mix of old and new bits for one clock, and if that clock was the one where the sequencer takes the window, one row was scanned in a window that nobody set. Logic simulation cannot show a bit resolving late, so the bench never failed. The sequencer now takes a window only when the synchronised value is the same on two clocks running and otherwise keeps the old one for another row. The bench's reference model has the same rule, and a copy of the sequencer without it fails the bench.

Readout noise was taken with the column at ground
-------------------------------------------------

The noise bench sets every control line at a DC level, and no pixel is reset in a DC operating point. The selected floating diffusion therefore sat at the photodiode's leakage level, about 0.06 V, with the pixel follower off and the column line and ``hold_s`` at ground. The 170 uV that the bench gave did not come from a working column. The bench now holds that floating diffusion near its reset level (vdd - 0.6 V, the column just under its dark level) through 1 TOhm made noiseless, and gives 260 uV at tt against the limit of 200 uV. The sample stage rose from 39 uV to 144 uV. The shared bias (the input, copy and vbn diodes, about 113 uV together), the sink's fast leg (66 uV) and the pixel follower (46 uV) lead it. The follower stage stays at 107 uV.

Two trials were run on copies of the bench at tt, and neither is in the design. With 29 pF of MIM from ``vbn`` to vss the bias share fell to about 62 uV, the sample stage to 110 uV and the total to 224 uV. With the sink mirror and its diode also at L 2 instead of 0.5, the sample stage gave 93 uV and the total 208 uV. A third trial also doubled each follower's source capacitor to 1 pF in the extracted netlist. The follower stage moved only from 107 uV to 104 uV, since its noise is not limited by the source node, and the total was 205 uV. Reaching the limit with margin needs a lower-noise follower stage as well as a quieter sink and bias, which is not done yet, so the row is on the list of open items.

Model readout noise was 22 % low
--------------------------------

The model bench first gave 203 uV of readout noise at tt, against 260 uV from the noise bench's analyses of the same netlist. It left the shared bias out, which gives 115 uV of each sample, and its noise deck held the floating diffusion through 10 kOhm to an ideal source. That grounded the pixel follower's gate in band, so the column line's own noise came out 73 uV a sample instead of about 86 uV, because a floating diffusion that floats lets the gate follow the column and raises the column's impedance. The model now counts the shared bias, with the other 127 columns lumped on its lines, and its noise deck holds the floating diffusion through 1 TOhm made noiseless beside a kit photodiode, as the noise bench does. One model bench run at tt then gave 270 uV against 260 uV, 3.5 % high, and 117 uV of shared bias a sample against 115 uV.

The follower stage needed a capacitor on the bus side
-----------------------------------------------------

The follower stage gave 107 uV a read at tt, 20 uV over its budget, and a larger source capacitor did not help (see the note above). Most of its noise comes from the column switch and the follower, and it reaches the bus through the switch, where only 0.7 pF of wire and next-stage input limit its band. Each bus line now carries 0.5 pF of MIM in its bus load, outside the drawn core. With the bus loads of the next note, the noise bench at tt gives 88.2 uV a read (schematic blocks, extracted core), of which the bus loads give 33.4 uV a line. With fifteen W 0.5 L 4 load units at 7.5 uA and the same capacitor it gave 87.1 uV. A trial with 0.7 pF on each line gave 82.6 uV, and its A1 settling at ss_cold was not run.

The capacitor slows the read. The worst A1 is a dark row read right after a full-scale row, where the bus pair must swing by about 0.35 V. The bus loads now draw 8 uA a line instead of 5 uA (7.5 uA at ss_cold), which gives the follower 97 uS at ss_cold. The follower runs near strong inversion there, so 140 uS would need about 15 uA a line, and the fast-mode current would pass its 10 uA limit. A copy of the column deck at ss_cold, not a committed bench, pauses the sequencer clock for 2 us inside a fast read and compares A1 - A2 at the normal strobe instant with the value held open. The A1 strobe falls 200 ns after ``colsel_n``. A1 lies 0.018 mV from its held value for a dark row after a full-scale row and 0.096 mV for a full-scale row after a dark one, and A2 lies 0.003 mV from its held value. At 160 ns the two A1 errors were still 0.09 mV and 0.66 mV.

The vbp kick depended on the idle bus level
-------------------------------------------

With 15 load units of W 0.5 L 4 (7.5 uA a line) the shared ``vbp`` line still lay 20.2 mV (fast) and 7.3 mV (low power) from its level between reads at the A2 strobe (current bench at tt, schematic). Between reads each cut load equalizes its source with the floating bus, so its units keep a channel whose charge follows the idle bus level. That level differs between the modes (1.29 V in fast mode and 1.41 V in low-power mode at tt) and with the signal, so the gate charge that the read start takes from ``vbp`` differs too. The read-start kick on ``vbp`` was 28 mV more positive in fast mode than in low-power mode, and no count of balance units can cancel both.

Three attempts on copies of the current bench at tt (fast and low-power figures at the A2 strobe):

- Balance units alone, with the W 0.5 L 4 load units. Seven, about 8.4 and nine balance units gave 33.4 and 7.3 mV, 20.2 and 7.3 mV, and 7.2 and 20.1 mV. One balance unit moves the kick by about 20 mV.
- Load units at L 2 (eight of W 0.5 L 2 at 1 uA). The mode difference fell to 11 mV. Four and five balance units of L 2 gave 9.4 and 2.5 mV, and 2.1 and 4.7 mV.
- Load units at L 1 (four of W 0.5 L 1 at 2 uA, with a diode of ten such units at 20 uA). The units' gate area falls fifteenfold, so the mode difference fell to about 3 mV. Two balance units of L 1 and one of L 0.35 gave 0.76 and 0.90 mV with 16 squares of decoupling. With 8 squares they gave 0.63 and 0.65 mV, and with 4 squares 0.36 and 0.29 mV, since the line then recovers faster from a larger kick.

The design takes the last one. The current bench gives ``vbp_settled_mv`` of 0.24 mV at tt, 0.29 mV at ss_cold and 0.12 mV at ff_hot (schematic blocks, extracted core). The load units' noise is mostly thermal, which depends on their gm and not on their area, so the short units cost 1.8 uV a line. The diode's replica of the cut switch is W 5, so that it drops as much at 20 uA as a load's W 2 switch at 8 uA.

The filtered shared bias broke the fast row's settling
------------------------------------------------------

The noise bench with every device's part printed gives about 113 uV of each sample from the shared bias diodes, which is the same in all 128 columns of a row and shows as row noise. Each attempt below was run on the schematic blocks with the extracted core at tt, and none of them is in the design. The readout noise stays at 244 uV and the row noise at 159 uV (noise bench at tt on the design as it stands), and both rows are on the list of open items.

1. ``vbn`` and ``vcas`` low-passed through 85 kOhm of res_high_po into 29 pF of MIM at the sinks (about 5 us with the sinks' gates), with the sink's mirror units at W 3.2 L 1 instead of W 1.6 L 0.5 and 20 mV of poly degeneration on each leg. The noise bench gave 190 uV with the old follower stage and 170 uV with the 0.5 pF bus capacitor, a row noise of 12 uV, and the linearity bench at ss_cold kept 349 mV of range. The settling bench failed. When ``sink_fast`` switches, the 128 fast legs move their gate charge onto ``vbn`` (24 mV) and ``vcas`` (12 mV). Balance units on the inverse of ``sink_fast`` brought those kicks under 1.6 mV at every corner, and the column bench at tt then met its rows, but the settling bench still found fast rows 1.1 mV and 9.4 mV from their settled values.
2. The same with the fast leg stopped through the column read, ``vcas`` unfiltered, and the ``vbn`` filter resistor cut to 8.5 kOhm and 17 kOhm (corners of about 400 kHz and 190 kHz). The noise bench gave 174 uV and 173 uV, with a row noise of 39 uV and 32 uV. Every low-power row then settled within 0.2 mV, but the first fast row of the run still lay 3.0 mV and 3.7 mV from its settled value and the other fast rows 0.5 mV to 0.7 mV, against 0.08 mV on the design as it stands.
3. Trials that each took one part away from the second attempt. With ``vbn`` left unfiltered the first fast row still lay 2.1 mV off. Without the balance units the fast rows lay 3 mV to 12 mV off. Without the degeneration the first fast row lay 1.0 mV off and a fast row after a mode change 3.3 mV off. The units and balance units of the first attempt with ``vcas`` unfiltered, ``vbn`` at 8.5 kOhm and the fast leg running through the read left the first fast row 7.6 mV off.

Every column line in the array falls to ground when no row drives it, for the flush and for the read with ``sel`` low. The sinks then leave saturation, and the gate charge that 128 sinks move, four times larger with the longer units, shifts the shared lines by tens of millivolts. The fast row settles only when those lines return within a sample phase, which the larger units with their balance units did not do in any trial. A quieter shared bias therefore needs the sinks to stay in saturation while no row is selected, for example a row held selected through its read (which the sequencer's rules on ``fast_row`` and the strobes do not allow in a 39-clock row today) or a keeper that holds each column line near its dark level. The start-up bench, which was written for the filtered lines, stays and prints 2.8 us at tt for the design as it stands.
