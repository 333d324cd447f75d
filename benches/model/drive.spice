* Fast row drive of row 0

* Set the fast row of the sequencer, 39 clocks of 50 ns
.param clock_period=50n
.param row_clocks=39
.param row_time={row_clocks*clock_period}
.param first_row=100n

* Start each control edge 1 ns after its clock edge with a 1 ns ramp, like the sequencer through its output
* bridge. Steps count from the clock edge that raises the row's sel.
.func edge(row, step) {first_row + (row*row_clocks + step)*clock_period + 1n}

* Select row 0 over steps 0 to 29 of every row
Vsel sel_source 0 pulse(0 {vdd} {edge(0, 0)} 1n 1n {29*clock_period-1n} {row_time})

* Reset it over steps 12 to 16, with rd low over steps 12 to 14 for the flush
Vrst rst_source 0 pulse(0 {vdd} {edge(0, 12)} 1n 1n {4*clock_period-1n} {row_time})
Vrd rd_source 0 pulse({vdd} 0 {edge(0, 12)} 1n 1n {2*clock_period-1n} {row_time})

* Sample the signal over steps 0 to 11 and the reset level over steps 17 to 28
Vshs shs_source 0 pulse(0 {vdd} {edge(0, 0)} 1n 1n {11*clock_period-1n} {row_time})
Vshr shr_source 0 pulse(0 {vdd} {edge(0, 17)} 1n 1n {11*clock_period-1n} {row_time})

* Read over steps 29 to 38, with the crowbar over steps 34 to 35
Vcolsel_n colsel_n_source 0 pulse({vdd} 0 {edge(0, 29)} 1n 1n {9*clock_period-1n} {row_time})
Vcb cb_source 0 pulse(0 {vdd} {edge(0, 34)} 1n 1n {clock_period-1n} {row_time})

* Hold the sink's fast leg on, as in fast mode
Vsink_fast sink_fast_source 0 {vdd}

* Feed each driver through 100 Ohm
Rsel sel_source sel0 100
Rrst rst_source rst0 100
Rrd rd_source rd0 100
Rshs shs_source shs 100
Rshr shr_source shr 100
Rcolsel_n colsel_n_source colsel_n 100
Rcb cb_source cb 100
Rsink_fast sink_fast_source sink_fast 100
