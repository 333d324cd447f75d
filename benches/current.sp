* Supply current per column
.include lib/fixture.spice
.include lib/row_zero_driver.spice

* Scan row 0 alone from reset, as a region of interest of one row
.param window_first=0
.param window_last=0
.param window_change=1
.param window_first_after=0
.param window_last_after=0

* Scan five fast rows, then three low-power rows and the start of a fourth.
* The mode pin falls inside the fifth fast row, which the sequencer finishes in fast mode.
* The measurement leaves out the first row of each mode and averages four fast and two low-power rows.
.param change={first_row+4*fast_row_time+20*clock_period}
Vfast fast_source 0 pwl(0 {vdd} {change} {vdd} {change+1n} 0)
Vhold hold_source 0 0

* Keep the supply currents, the bus load bias, the column select and the current through each bus load's cut switch
.save i(vdd) i(vbias) i(vreset_supply) i(vlogic) v(xcolumn.vbp) v(colsel_n)
.save @m.xcolumn.xload_s.xcut.msky130_fd_pr__pfet_01v8[id] @m.xcolumn.xload_r.xcut.msky130_fd_pr__pfet_01v8[id]

* Pass the run length to the control script
.csparam stop_time={first_row+5*fast_row_time+3*low_power_row_time+200n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Hold the step to 2 ns. With longer steps ngspice rejects steps that cross a clock edge during the
* column read, after the co-simulated sequencer has already moved on, and reports a time reversal.
tran 5n $&stop_time 0 3n
let i_analog = -i(vdd)
let i_bias = -i(vbias)
let i_reset = -i(vreset_supply)
let i_logic = -i(vlogic)
let vbp = v(xcolumn.vbp)
let i_load = @m.xcolumn.xload_s.xcut.msky130_fd_pr__pfet_01v8[id] + @m.xcolumn.xload_r.xcut.msky130_fd_pr__pfet_01v8[id]

* Integrate each current on the simulator's own steps, since the column select edges draw spikes of a few ns
* that the resampled currents would miss
let q_analog = integ(i_analog)
let q_bias = integ(i_bias)
let q_reset = integ(i_reset)
let q_logic = integ(i_logic)
let q_load = integ(i_load)
linearize
wrdata waves.txt all
.endc
.end
