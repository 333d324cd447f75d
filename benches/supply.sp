* Supply sensitivity of a fast row
.include lib/fixture.spice
.include lib/row_zero_driver.spice

* Read row 0 alone in fast mode, and never move the window (its change lies past the end of the run)
.param window_first=0
.param window_last=0
.param window_change=1
.param window_first_after=0
.param window_last_after=0
Vfast fast_source 0 {vdd}
Vhold hold_source 0 0

* Step one supply after every third read from the ninth on: vdd, vdd_reset, vdd_logic, then vdd_bias.
* The first reads carry the history of the start, in which every floating diffusion sits near ground,
* and move by up to 0.05 mV from one read to the next until about the eighth.
* Each step lies between colsel_n rising and the next sel, inside the integration of the next read,
* whose reset level was set before the step and whose samples both come after it.
.param step_size=10m
.func after_read(read) {first_row+read*fast_row_time+38.4*clock_period}
.param analog_step_time={after_read(9)}
.param reset_step_time={after_read(12)}
.param logic_step_time={after_read(15)}
.param bias_step_time={after_read(18)}
.param last_a2={first_row+19*fast_row_time+37*clock_period}

* Keep the supplies, from which the measurement finds each step
.save v(vdd) v(vdd_bias) v(vdd_reset) v(vdd_logic)

* Stop half a clock after the last A2 strobe falls
.csparam stop_time={last_a2+clock_period/2}

* Tighten the relative tolerance, since the smallest sensitivity moves A1 - A2 by microvolts
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 3n
let supply_analog = v(vdd)
let supply_bias = v(vdd_bias)
let supply_reset = v(vdd_reset)
let supply_logic = v(vdd_logic)
linearize
wrdata waves.txt all
.endc
.end
