Crossings
=========

The sign-off corners pair slow transistors with a low supply and cold, and fast ones with a high supply and hot. The crossings below are the other combinations that the specification's ranges allow, and you run them with ``make -j4 crossings``, outside CI. Each crossing runs the linearity bench, which holds every block at its headroom, and the offset bench without mismatch, which shows the systematic zero-signal output in both modes for a frame of one row. The settling bench is not part of the set, at 20 CPU minutes a run, and it was not run at any crossing.

The table records the run of ``make -j4 crossings`` on commit 8373236, on the schematic with estimated wire loads and the array load. That commit integrated with the trapezoidal method. The sign-off has since moved to Gear's method, and the crossings were not run again after that change. Every one of the 20 runs ended with exit status 0.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Linear range
     - Linearity error
     - Dark column
     - Zero-signal output, fast
     - Zero-signal output, low power
     - First low-power read after fast mode
   * - ``ss_1v71_0c``
     - 378 mV
     - 0.40 %
     - 0.466 V
     - 0.44 mV
     - 0.48 mV
     - 0.15 mV
   * - ``ss_1v71_70c``
     - 429 mV
     - 0.35 %
     - 0.532 V
     - 0.58 mV
     - 1.34 mV
     - 0.45 mV
   * - ``ff_1v71_0c``
     - 482 mV
     - 0.35 %
     - 0.568 V
     - 0.46 mV
     - 0.46 mV
     - 0.16 mV
   * - ``ff_1v71_70c``
     - 502 mV
     - 0.34 %
     - 0.636 V
     - 0.61 mV
     - 1.55 mV
     - 0.53 mV
   * - ``sf_1v71_0c``
     - 491 mV
     - 0.32 %
     - 0.590 V
     - 0.41 mV
     - 0.45 mV
     - 0.12 mV
   * - ``sf_1v71_70c``
     - 537 mV
     - 0.25 %
     - 0.656 V
     - 0.57 mV
     - 1.36 mV
     - 0.62 mV
   * - ``fs_1v71_0c``
     - 359 mV
     - 0.47 %
     - 0.445 V
     - 0.54 mV
     - 0.47 mV
     - 0.16 mV
   * - ``fs_1v71_70c``
     - 408 mV
     - 0.42 %
     - 0.512 V
     - 0.64 mV
     - 1.30 mV
     - 0.43 mV
   * - ``ss_rc_low`` (ss, 1.71 V, 0 C, low R and C)
     - 380 mV
     - 0.40 %
     - 0.466 V
     - 0.52 mV
     - 0.56 mV
     - 0.17 mV
   * - ``ff_rc_high`` (ff, 1.71 V, 70 C, high R and C)
     - 498 mV
     - 0.42 %
     - 0.636 V
     - 0.50 mV
     - 1.47 mV
     - 0.53 mV

Every crossing meets the linear range and the linearity error with wide margin. The narrowest range is 359 mV at fs, 1.71 V and 0 C, where the fast PMOS followers and the slow NMOS pixel follower leave the least headroom, and the lowest dark column is 0.445 V there.

The zero-signal output is a systematic offset, not the sigma that the specification's offset row judges. In low-power mode at 70 C it is 1.30 mV to 1.55 mV, and the crossing configuration's printed row of plus or minus 1.5 mV is missed at ``ff_1v71_70c``. The offset bench reads row 0 alone, so these figures hold for a frame of one row, 10.7 us in low-power mode and 1.95 us in fast mode. The signal sample holds the photodiode's dark current, integrated from the pixel's reset in the previous frame to its read, which adds about 0.15 mV/us at the output when hot, and the reset sample does not. In a scan the zero-signal output therefore grows with the frame time, which the Frame time section of the datasheet gives for each window. It is on the list of open items in ``signoff/pending``.
