* Column bench fixture
.include column_supplies.spice
.include sequencer_drive.spice

* Set the bench defaults
.param clock_period=50n
.param first_row=575n
.param fast_row_time={39*clock_period}
.param low_power_row_time={214*clock_period}

* Drive the clock with 1 ns edges through 100 Ohm
Vclock clock_source 0 pulse(0 {vdd} {clock_period/2} 1n 1n {clock_period/2-1n} {clock_period})
Rclock clock_source clk 100

* Release the sequencer reset at 200 ns
Vreset reset_source 0 pwl(0 0 200n 0 201n {vdd})
Rreset reset_source rst_n 100

* Take the mode pin and the clock pause from the bench's fast_source and hold_source
Rfast fast_source fast 100
Rhold hold_source hold 100

* Set the row window from the bench's window_first and window_last, and move it to
* window_first_after and window_last_after at window_change
.func window_bit(row, bit) {vdd*(floor(row/pow(2, bit)) - 2*floor(row/pow(2, bit + 1)))}
Vfirst3 first3 0 pwl(0 {window_bit(window_first, 3)} {window_change} {window_bit(window_first, 3)} {window_change+1n} {window_bit(window_first_after, 3)})
Vfirst2 first2 0 pwl(0 {window_bit(window_first, 2)} {window_change} {window_bit(window_first, 2)} {window_change+1n} {window_bit(window_first_after, 2)})
Vfirst1 first1 0 pwl(0 {window_bit(window_first, 1)} {window_change} {window_bit(window_first, 1)} {window_change+1n} {window_bit(window_first_after, 1)})
Vfirst0 first0 0 pwl(0 {window_bit(window_first, 0)} {window_change} {window_bit(window_first, 0)} {window_change+1n} {window_bit(window_first_after, 0)})
Vlast3 last3 0 pwl(0 {window_bit(window_last, 3)} {window_change} {window_bit(window_last, 3)} {window_change+1n} {window_bit(window_last_after, 3)})
Vlast2 last2 0 pwl(0 {window_bit(window_last, 2)} {window_change} {window_bit(window_last, 2)} {window_change+1n} {window_bit(window_last_after, 2)})
Vlast1 last1 0 pwl(0 {window_bit(window_last, 1)} {window_change} {window_bit(window_last, 1)} {window_change+1n} {window_bit(window_last_after, 1)})
Vlast0 last0 0 pwl(0 {window_bit(window_last, 0)} {window_change} {window_bit(window_last, 0)} {window_change+1n} {window_bit(window_last_after, 0)})

* Keep the nodes that the measurement reads
.save v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
.save v(rst0) v(rst1) v(rst2) v(rst3) v(rst4) v(rst5) v(rst6) v(rst7) v(rst8) v(rst9) v(rst10) v(rst11) v(rst12) v(rst13) v(rst14) v(rst15)
.save v(shs) v(shr) v(a1_strobe) v(a2_strobe) v(bus_s) v(bus_r) v(fast_row)

* sequencer
Xsequencer clk rst_n fast hold first3 first2 first1 first0 last3 last2 last1 last0
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ shs shr cb colsel_n fast_row sink_fast a1_strobe a2_strobe sequencer_drive
