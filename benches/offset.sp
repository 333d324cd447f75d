* Residual offset at zero signal in both modes
.include lib/fixture.spice
.include lib/row_zero_driver.spice

* Read row 0 alone from reset, and never move the window (its change lies past the end of the run)
.param window_first=0
.param window_last=0
.param window_change=1
.param window_first_after=0
.param window_last_after=0

* Read three fast rows, then two low-power rows. The first fast read samples a pixel that was never
* reset, and the second one still carries 4 mV of its history, so the reads that count are the third
* fast one and both low-power ones.
.param third_row={first_row+2*fast_row_time}
.param last_a2={first_row+3*fast_row_time+low_power_row_time+212*clock_period}

* Set low-power mode inside the signal sample of the third fast row
.param change={third_row+200n}
Vfast fast_source 0 pwl(0 {vdd} {change} {vdd} {change+1n} 0)
Vhold hold_source 0 0

* Keep the hold nodes
.save v(xcolumn.xcore.hold_s) v(xcolumn.xcore.hold_r)

* Stop half a clock after the last A2 strobe falls
.csparam stop_time={last_a2+clock_period/2}

* Relax the relative tolerance to 2e-3 for this bench. At 1e-3, five of the 90 fixed-seed mismatch samples
* stopped with a time step too small near the first switching of the 127 lumped sinks. The four of them
* that were tried ran through at 2e-3, which moved the residual of another sample by 0.07 mV.
.option reltol=2e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 3n
let hold_s = v(xcolumn.xcore.hold_s)
let hold_r = v(xcolumn.xcore.hold_r)
linearize
wrdata waves.txt all
.endc
.end
