* Sample settling and row cycle in both modes
.include lib/fixture.spice
.include lib/ten_row_drivers.spice

* Set the full-scale charge near the top of the linear range.
* In the linearity bench 6.3 fC gives 410 mV of A1 - A2 at tt.
.param full_charge=6.3f

* Scan rows 0 to 9 only, and never move the window. The first pass is fast and only resets the pixels.
.param window_first=0
.param window_last=9
.param window_change=1
.param window_first_after=0
.param window_last_after=9

* Hold a sample phase open by pausing the clock, a low-power phase four times its length and a fast
* phase ten times. The low-power phase settles in about a fifth of its own 4.4 us, and its pauses
* would otherwise take most of the run.
.param low_power_pause={3*88*clock_period}
.param fast_pause={9*11*clock_period}

* Set the rows of the second pass. Each full-scale row that counts follows a dark row, so its signal
* sample steps by the whole range.
* row 0: fast, dark
* row 1: low power, full scale, first row after a mode change
* row 2: low power, full scale, held open
* row 3: low power, dark, held open
* row 4: low power, full scale
* row 5: low power, dark
* row 6: fast, full scale, first row after a mode change
* row 7: fast, full scale, held open
* row 8: fast, dark, held open
* row 9: fast, full scale
.param row0={first_row+10*fast_row_time}
.param row1={row0+fast_row_time}
.param row2={row1+low_power_row_time}
.param row3={row2+low_power_row_time+2*low_power_pause}
.param row4={row3+low_power_row_time+2*low_power_pause}
.param row5={row4+low_power_row_time}
.param row6={row5+low_power_row_time}
.param row7={row6+fast_row_time}
.param row8={row7+fast_row_time+2*fast_pause}
.param row9={row8+fast_row_time+2*fast_pause}
.param last_a2={row9+37*clock_period}

* Change the pause input only while the clock is low, 10 ns after a period starts
.func grid(time) {clock_period*floor(time/clock_period)+10n}

* Pause inside shs and again inside shr of each held-open row
Vhold hold_source 0 pwl(0 0
+ {grid(row2+1u)} 0 {grid(row2+1u)+1n} {vdd} {grid(row2+1u)+low_power_pause} {vdd} {grid(row2+1u)+low_power_pause+1n} 0
+ {grid(row2+low_power_pause+6.4u)} 0 {grid(row2+low_power_pause+6.4u)+1n} {vdd} {grid(row2+low_power_pause+6.4u)+low_power_pause} {vdd} {grid(row2+low_power_pause+6.4u)+low_power_pause+1n} 0
+ {grid(row3+1u)} 0 {grid(row3+1u)+1n} {vdd} {grid(row3+1u)+low_power_pause} {vdd} {grid(row3+1u)+low_power_pause+1n} 0
+ {grid(row3+low_power_pause+6.4u)} 0 {grid(row3+low_power_pause+6.4u)+1n} {vdd} {grid(row3+low_power_pause+6.4u)+low_power_pause} {vdd} {grid(row3+low_power_pause+6.4u)+low_power_pause+1n} 0
+ {grid(row7+200n)} 0 {grid(row7+200n)+1n} {vdd} {grid(row7+200n)+fast_pause} {vdd} {grid(row7+200n)+fast_pause+1n} 0
+ {grid(row7+fast_pause+1050n)} 0 {grid(row7+fast_pause+1050n)+1n} {vdd} {grid(row7+fast_pause+1050n)+fast_pause} {vdd} {grid(row7+fast_pause+1050n)+fast_pause+1n} 0
+ {grid(row8+200n)} 0 {grid(row8+200n)+1n} {vdd} {grid(row8+200n)+fast_pause} {vdd} {grid(row8+200n)+fast_pause+1n} 0
+ {grid(row8+fast_pause+1050n)} 0 {grid(row8+fast_pause+1050n)+1n} {vdd} {grid(row8+fast_pause+1050n)+fast_pause} {vdd} {grid(row8+fast_pause+1050n)+fast_pause+1n} 0)

* Set low-power mode inside row 0 and fast mode inside row 5, in their signal samples
Vfast fast_source 0 pwl(0 {vdd} {row0+200n} {vdd} {row0+201n} 0 {row5+1u} 0 {row5+1u+1n} {vdd})

* Deliver each row's charge in the read phase of the row before it, so no photocurrent flows while it samples
Ipd0 pd0 vss pwl(0 0 {row0-400n} 0 {row0-390n} 0 {row0-210n} 0 {row0-200n} 0)
Ipd1 pd1 vss pwl(0 0 {row1-400n} 0 {row1-390n} {full_charge/190n} {row1-210n} {full_charge/190n} {row1-200n} 0)
Ipd2 pd2 vss pwl(0 0 {row2-400n} 0 {row2-390n} {full_charge/190n} {row2-210n} {full_charge/190n} {row2-200n} 0)
Ipd3 pd3 vss pwl(0 0 {row3-400n} 0 {row3-390n} 0 {row3-210n} 0 {row3-200n} 0)
Ipd4 pd4 vss pwl(0 0 {row4-400n} 0 {row4-390n} {full_charge/190n} {row4-210n} {full_charge/190n} {row4-200n} 0)
Ipd5 pd5 vss pwl(0 0 {row5-400n} 0 {row5-390n} 0 {row5-210n} 0 {row5-200n} 0)
Ipd6 pd6 vss pwl(0 0 {row6-400n} 0 {row6-390n} {full_charge/190n} {row6-210n} {full_charge/190n} {row6-200n} 0)
Ipd7 pd7 vss pwl(0 0 {row7-400n} 0 {row7-390n} {full_charge/190n} {row7-210n} {full_charge/190n} {row7-200n} 0)
Ipd8 pd8 vss pwl(0 0 {row8-400n} 0 {row8-390n} 0 {row8-210n} 0 {row8-200n} 0)
Ipd9 pd9 vss pwl(0 0 {row9-400n} 0 {row9-390n} {full_charge/190n} {row9-210n} {full_charge/190n} {row9-200n} 0)
.save @ipd0[current] @ipd1[current] @ipd2[current] @ipd3[current] @ipd4[current] @ipd5[current] @ipd6[current] @ipd7[current] @ipd8[current] @ipd9[current]

* Keep the hold nodes and the floating diffusions
.save v(xcolumn.xcore.hold_s) v(xcolumn.xcore.hold_r)
.save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)

* Stop half a clock after the last A2 strobe falls
.csparam stop_time={last_a2+clock_period/2}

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
