Column model
============

The column model in ``python/dulco/model.py`` follows a photo-charge through the column in fast mode, stage by stage, as the equations of the readout read. The charge lowers the floating diffusion by Q / C_fd, and the pixel follower carries that step to the column line. Each sampling switch leaves its hold node at the column level plus its injection step. When the read starts, each follower source jumps from the idle level that the equalizer leaves to its hold level plus Vsg, and the follower gate couples a small part of that jump back onto its hold. The output followers read both holds as A1, the crowbar shares the charge of the two holds by their capacitances, and the followers read them again as A2. The output is A1 - A2.

The model also gives the readout noise (kT/C of both samples, kT over the series capacitance when the crowbar opens, the column line and the shared bias sampled twice and the followers read four times) and the offsets of a column from the mismatch of its switches, followers and crowbar.

Parameters
----------

Every parameter comes from block simulations that the model bench makes at the same corner. None is typed in.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - ``fd_signal``
     - Floating diffusion at the signal sample against photo-charge
     - pixel
   * - ``pixel``, ``column_reset``
     - Column level against floating-diffusion level, and the column's reset level
     - pixel
   * - ``injection_signal``, ``injection_reset``
     - Hold level less column level after each sampling switch opens
     - core
   * - ``idle_source``, ``coupling_*``, ``vsg_*``
     - Idle source level above the lower hold, the ratio of hold lift to source jump, and each follower's Vsg as a line in its hold level
     - core
   * - ``follower_a1_*``, ``follower_a2_*``
     - Bus level against hold level at the A1 and the A2 strobe, for each follower
     - core
   * - ``crowbar_*``
     - Step of each hold after the crowbar opens, against the charge-shared level
     - core
   * - ``hold_capacitance_*``
     - MIM units and extracted wiring of each hold node
     - noise
   * - ``column_noise``, ``bias_noise``, ``follower_noise``
     - Column line noise per sample from the pixel and sink devices, the shared bias's noise per sample from the bias block, its reference and the lumped array, and follower stage noise per line and read, all from .noise
     - noise
   * - ``*_sigma``
     - Spread of each injection step, follower offset and crowbar step over eight readouts with their own mismatch
     - mismatch

The reset branch samples the dark level only, so its injection is one value. The shared bias is kept apart from the column line noise, because 128 columns share it and its noise moves every column of a row alike. The model gives it alone as the row noise.

Model bench
-----------

The ``model`` bench is one command, ``PYTHONPATH=python python3 -m dulco.model_bench``, which signoff runs at each corner. You run it at one corner with::

    signoff sim signoff/dulco.toml model --corner tt

It runs the decks in ``benches/model/`` one after another, builds the model, keeps its parameters as ``parameters.json`` in the run folder, and compares the model with the transistor column. Every deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the readout core is simulated as extracted from its layout and the other blocks from their schematics. The bench exits with a non-zero status when a simulation fails.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Run
   * - ``pixel.sp``
     - One pixel with its photodiode, row driver, sink and bias
     - 16 fast rows, photo-charge from 0 to 7.15 fC in 0.55 fC steps
   * - ``core.sp``
     - Readout core, bus loads and bias, fed by a pixel follower whose floating diffusion is driven to the levels of the pixel run
     - 16 fast rows
   * - ``noise.sp``
     - The same readout at DC in its sampling and read states, with the other 127 columns lumped on the bias lines and the floating diffusion held through 1 TOhm made noiseless, so that it floats in band
     - .noise of each state
   * - ``../noise.sp``
     - The noise bench's own deck on the run's netlist, for the transistor figure
     - .noise of the sample, crowbar and read stages
   * - ``mismatch.sp``
     - Eight readouts with their own mismatch at zero signal
     - 3 fast rows
   * - ``column.sp``
     - Whole column with the other 127 columns lumped on every shared line, row 0 read alone
     - 6 fast rows, photo-charge from 0 to 3.3 fC in 1.1 fC steps

All decks drive the controls with the fast row of the sequencer (39 clocks of 50 ns) through kit buffers, so no run needs the co-simulated sequencer. The first two rows of every deck clear the history of the start and are not measured.

The conversion gain of each side is the least-squares slope of A1 - A2 against photo-charge over the charges of the column run. ``gain_error_pct`` is the absolute error of the model gain against the transistor gain, which the sign-off holds to 2 %, and ``gain_error_signed_pct`` keeps its sign.

Readout noise
-------------

The model adds the parts of the readout noise as powers, each counted as often as the readout samples it. With T the temperature, k Boltzmann's constant, C_s and C_r the hold capacitances, v_col and v_bias the column line's and the shared bias's noise per sample, and v_f the follower noise per line and read:

.. math::

   v_{out}^2 = \frac{kT}{C_s} + \frac{kT}{C_r} + kT\left(\frac{1}{C_s} + \frac{1}{C_r}\right) + 2 v_{col}^2 + 2 v_{bias}^2 + 4 v_f^2

The third term is kT over the series capacitance of the pair, which the crowbar leaves when it opens. The row noise is the shared bias's part alone, the square root of 2 v_bias^2. For another hold capacitance C, v_col and v_bias scale with the square root of the mean hold capacitance over C, since the hold band-limits the column line, and v_f stays.

You find the transistor figure beside it. The model bench runs the noise bench's deck on its own netlist and sums the three stages as the noise bench does, so the two figures come from the same analyses. ``noise_error_pct`` is the absolute error of the model's readout noise against it, printed with an aim of 10 %, and ``noise_error_signed_pct`` keeps its sign.

Results
-------

These figures come from the model bench at each corner. The transistor gain comes from the column run, with schematic blocks and the extracted core. The CPU time counts the ngspice runs of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Conversion gain, model (uV/e-)
     - 10.789
     - 9.439
     - 12.571
   * - Conversion gain, transistors (uV/e-)
     - 10.813
     - 9.458
     - 12.585
   * - Gain error, signed (%)
     - -0.22
     - -0.19
     - -0.11
   * - Floating diffusion capacitance, model (fF)
     - 12.73
     - 14.38
     - 11.00
   * - Pixel follower gain, model
     - 0.858
     - 0.853
     - 0.860
   * - Hold lift coupling, signal and reset, model
     - 0.0169, 0.0164
     - 0.0146, 0.0143
     - 0.0200, 0.0192
   * - Hold capacitance, signal and reset (pF)
     - 2.129, 2.133
     - 2.386, 2.390
     - 1.888, 1.892
   * - Readout noise, model estimate (uV rms)
     - 270
     - not run
     - not run
   * - Readout noise, transistors (uV rms)
     - 260
     - not run
     - not run
   * - Row noise, model and transistors (uV rms)
     - 165, 162
     - not run
     - not run
   * - Residual offset sigma, model (mV)
     - 0.058
     - 0.050
     - 0.067
   * - Raw A1 offset sigma, model (mV)
     - 3.35
     - 3.37
     - 3.35
   * - CPU time of the bench (s)
     - 31
     - 28
     - 30

The hold lift widens the difference of the two holds by 1.4 % at ss_cold, 1.7 % at tt and 1.9 % at ff_hot. Both follower sources idle just above the lower hold, which is the signal hold, so the reset hold is lifted further as the signal grows. A model without the lift would lie that much further below the transistors.

The noise figures come from one model bench run at tt on the schematic blocks with the extracted core, made after the shared bias joined the model. The other corners were not run since. At tt the model gives 270 uV against the transistors' 260 uV, 3.5 % high. It counts 86 uV per sample of column line noise, most of it from the sink's fast leg and the pixel follower, 117 uV per sample from the shared bias, and 76 uV per line and read from the followers and bus loads. The readout_noise row is judged on the noise bench, not on the model.

Long records
------------

``make model-records`` runs the model bench at every corner and then writes three records from its model into ``build/model/CORNER/``. You find the bench's output and the figures of each record in ``build/model/records.CORNER.txt``.

.. list-table::
   :header-rows: 1

   * - Record
     - Content
   * - ``linearity.txt``
     - A1 - A2 at 144 charges over the pixel run's span, with the linear range and the error over the first 200 mV
   * - ``noise.txt``
     - Readout noise and its parts for hold capacitances from 0.5 pF to 8 pF
   * - ``offset.txt``
     - Histogram of the residual offset of 10000 columns drawn with a fixed seed

The run recorded below was one ``make model-records`` on the schematic blocks with the extracted core. Every figure is from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Linear range (mV)
     - 463 or more
     - 374
     - 540 or more
   * - Linearity error over the first 200 mV (%)
     - 0.41
     - 0.49
     - 0.30
   * - Residual offset over 10000 columns, sigma and worst (mV)
     - 0.057, 0.23
     - 0.050, 0.20
     - 0.067, 0.27
   * - Raw A1 offset over 10000 columns, sigma (mV)
     - 3.34
     - 3.36
     - 3.33

At tt and ff_hot the linear range reaches the last charge of the pixel run, 7.15 fC, so the record gives only a lower bound there. The noise record at tt, made before the shared bias joined the model, falls from 319 uV with 0.5 pF holds to 206 uV with 2 pF and 167 uV with 8 pF, where the followers' 76 uV per read dominates. The model does not know the settling of the ``shs`` phase, which a larger hold capacitance would slow.

Planted fault
-------------

``tests/faults/pixel_wires_swapped.patch`` connects every pixel's wire load in ``cells/column.spice`` with its ``pd`` and ``col`` ports swapped. The 2 fF column segment then lands on the floating diffusion, which lowers the transistor column's conversion gain by about 10 %. The block runs place the pixel's wire load themselves, so the model keeps the gain of the blocks, and the gain error passes the 2 % limit at every corner (11.4 % at tt, 10.0 % at ss_cold, 13.3 % at ff_hot). The model row is the one row that holds the conversion gain itself, since the transfer rows measure the deviation from a straight line.
