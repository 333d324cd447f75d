Outer corners
=============

The sign-off runs the whole column in both modes and the noise estimate at tt only, as the specification's rows ask. You run them at the two outer corners with ``make -j2 corners``, outside CI, and the results are printed only.

The table records the run of ``make -j2 corners`` on commit 8373236, on the schematic with estimated wire loads and the array load. That commit integrated with the trapezoidal method, and the runs were not repeated after the sign-off moved to Gear's method. The make target stopped with an error because the ff_hot column run missed a row, and the other runs were finished and recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (row)
     - ss_cold
     - ff_hot
   * - Transfer error, low-power ramp
     - 2 % (function_typical)
     - 0.56 %
     - 0.68 %
   * - Transfer error, fast ramp
     - 2 % (function_typical)
     - 0.56 %
     - 0.53 %
   * - Reset history after a bright read, low power
     - 1 mV (reset_history)
     - 0.28 mV
     - 0.36 mV
   * - Reset history after a bright read, fast
     - 1 mV (reset_history)
     - 0.21 mV
     - 0.11 mV
   * - First fast read after low-power mode
     - 1 mV (mode_change_first_row)
     - 0.42 mV
     - 1.55 mV, missed
   * - First low-power read after fast mode
     - 1 mV (mode_change_first_row)
     - 0.004 mV
     - 0.70 mV
   * - Changes of fast_row inside a row
     - 0 (mode_change_between_rows)
     - 0
     - 0
   * - Readout noise estimate, fast mode
     - 200 uV rms (readout_noise)
     - 156 uV
     - 192 uV

The first fast read after low-power mode misses its 1 mV at ff_hot. Its signal sample comes from a floating diffusion that was reset one low-power row earlier, 10.7 us before, while a steady fast read integrates 1.95 us. The photodiode's dark current at ff_hot moves the floating diffusion by about 0.2 mV/us, and the extra 8.75 us then gives about 1.5 mV at the output, which matches the figure. The reset itself is the same in both modes. It is on the list of open items in ``signoff/pending``.
