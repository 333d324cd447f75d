* Supply current per column
.include lib/fixture.spice

* Scan eight fast rows, then five low-power rows
.param change={first_row+7*fast_row_time+20*clock_period}
Vfast fast_source 0 pwl(0 {vdd} {change} {vdd} {change+1n} 0)
Vhold hold_source 0 0

* Keep the supply currents
.save i(vdd) i(vbias)

* Pass the run length to the control script
.csparam stop_time={first_row+8*fast_row_time+5*low_power_row_time+200n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 20n
let i_analog = -i(vdd)
let i_bias = -i(vbias)
linearize
wrdata waves.txt all
.endc
.end
