Design notes
============

Each note records a failure met while designing the column, what caused it and how it was fixed. Figures come from schematic simulations in ngspice with the kit's combined models and the estimated wire loads.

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
