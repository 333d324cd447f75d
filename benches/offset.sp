* Residual offset at zero signal
.include lib/fixture.spice

* Read row 0 twice in fast mode. The first read samples a pixel that was never reset, so only the second counts.
Vfast fast_source 0 {vdd}
Vhold hold_source 0 0

* Pass the run length to the control script
.csparam stop_time={first_row+17*fast_row_time+200n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 20n
linearize
wrdata waves.txt all
.endc
.end
