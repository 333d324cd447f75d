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

Each bus load switches from zero current into saturation when its column switch closes. The gate charge of its units pulls the shared ``vbp`` line down by about 80 mV. A single column's bias recovers within the read, but a bias shared by 128 columns does not, so a block-level run with ``vbp`` taken as one column's share of the reference gave about 20.6 uA a line in fast mode against the 10 uA intended. The bench column carries one column on its own bias, so it does not show this. It is still open and stands on the pending list. A fix must keep the load units' gates quiet, for example by letting the loads conduct into a dump path between reads, or by a local sample of ``vbp`` in each column.

Hold nodes are lifted when the read starts
------------------------------------------

When ``colsel_n`` falls, each follower source jumps from near its gate to the hold level plus Vsg, and the follower's gate capacitance lifts the hold node by 10 to 15 mV. The lift is common to both branches, so it cancels in A1 - A2 to first order. It raises the hold-to-output gain by about 2 % and makes the fast and low-power gains differ by about 0.5 % at tt, and its mismatch is the largest part of the low-power residual offset (0.40 mV sigma over 10 seeds, against 0.17 mV in fast mode).

Flushed reset still kept some history
-------------------------------------

With a short reset device the 50 ns flush pulled the floating diffusion down, but the column line recharged during the soft part of the reset and coupled into the floating diffusion through the follower's gate-source capacitance. A bright pixel then reset 1.4 mV away from a dark one at tt in fast mode. A longer, weaker reset device (W 0.42, L 1) stays in strong inversion while the column recharges and brings the difference to 0.5 mV. In low-power mode the sink recharges the column more slowly and the difference is 5.6 mV at tt with the one-clock flush. A block run showed that 16 flush clocks in low-power mode and 2 in fast mode bring every corner under 0.2 mV, but that lengthens ``rst`` in low-power mode, so it is not in the sequencer yet.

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

The settling bench compares each sample with the same row read again with its sample phases held ten times longer. At ff_hot the kit photodiode leaks about 2 pA, so every floating diffusion drifts by about 0.2 mV/us, and the held-open rows came out 10.3 mV (low power) and 1.4 mV (fast) away from the normal rows, although the column had settled. The measurement now fits the drift over the second half of each held-open phase and refers every sample back to its pixel's reset with it. The errors at ff_hot are then 0.41 mV and 0.52 mV, and the drift is printed beside them (``dark_drift_lp_mv_per_us``).

The first frame after a mode change is offset
---------------------------------------------

A frame read in one mode carries signal samples whose pixels were reset in the row cycle before, and the reset level depends slightly on the sink current that flows while the reset releases. In the column bench the first low-power frame after fast mode reads about 19 mV low at zero charge, and the first fast frame after low-power mode about 21 mV high. The offset is the same in every row, so the transfer error stays at 0.66 %, but a system that switches modes should drop the first frame after a change. Running the sink's fast leg through every reset, in both modes, would remove it. This is on the list of open items.
