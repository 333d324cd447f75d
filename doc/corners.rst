Outer corners
=============

The sign-off runs the whole column in both modes and the noise estimate at tt only, as the specification's rows ask. You run them at the two outer corners with ``make -j2 corners``, outside CI, and the results are printed only.

The table records the run of ``make -j4 -k corners`` on a clean clone of commit 35edd66, the commit of the last whole CI run, with the readout core extracted and the other blocks on the schematic with estimated wire loads and the array load. The make target ended with errors because runs missed rows, and every run finished and is recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (row)
     - ss_cold
     - ff_hot
   * - Transfer error, low-power ramp
     - 2 % (function_typical)
     - 0.58 %
     - 0.67 %
   * - Transfer error, fast ramp
     - 2 % (function_typical)
     - 0.58 %
     - 0.58 %
   * - Reset history after a bright read, low power
     - 1 mV (reset_history)
     - 0.57 mV
     - 0.59 mV
   * - Reset history after a bright read, fast
     - 1 mV (reset_history)
     - 0.23 mV
     - 0.45 mV
   * - First fast read after low-power mode
     - 1 mV (mode_change_first_row)
     - 0.39 mV
     - 1.31 mV, missed
   * - First low-power read after fast mode
     - 1 mV (mode_change_first_row)
     - 0.25 mV
     - 0.60 mV
   * - Changes of fast_row inside a row
     - 0 (mode_change_between_rows)
     - 0
     - 0
   * - Readout noise estimate, fast mode
     - 200 uV rms (readout_noise)
     - 224 uV, missed
     - 168 uV, not a working column
   * - Row noise, the shared lines' part
     - 40 uV rms (row_noise)
     - 149 uV, missed
     - 1 uV, not a working column

The first fast read after low-power mode misses its 1 mV at ff_hot. The column bench makes these reads with row 0 alone in the window, so each frame is one row. The signal sample of the first fast read comes from a floating diffusion that was reset one low-power row earlier, 10.7 us before, while a steady fast read integrates 1.95 us, and the photodiode's dark current at ff_hot moves the floating diffusion by about 0.2 mV/us. In a scan the first fast read after low-power mode integrates up to a whole low-power frame, not one row, while a steady fast read integrates one fast frame, so the difference grows with the rows in the window. The reset itself is the same in both modes. It is on the list of open items in ``signoff/pending``.

The noise bench at ff_hot is not a working column. Its sample stage lists no pixel follower among its largest devices, and the photodiode's dark current of about 2 pA through the bench's 1 TOhm hold would pull the selected floating diffusion far from its reset level. That figure is on the list of open items too. At ss_cold the shared bias gives 106 uV of each sample, as at tt.
