* Sample settling and row cycle in both modes
.include lib/fixture.spice

* Set the rows after a fast frame that resets every pixel: rows 0 to 3 in low-power mode, rows 4 to 7 in fast mode.
* Rows 1, 3, 5 and 7 repeat the row before them with both sample phases held open ten times longer by a clock pause.
.param full_charge=3.3f
.param low_power_pause=40u
.param fast_pause=5u
.param row0={first_row+16*fast_row_time}
.param row1={row0+low_power_row_time}
.param row2={row1+low_power_row_time+2*low_power_pause}
.param row3={row2+low_power_row_time}
.param row4={row3+low_power_row_time+2*low_power_pause}
.param row5={row4+fast_row_time}
.param row6={row5+fast_row_time+2*fast_pause}
.param row7={row6+fast_row_time}

* Change the pause only while the clock is low, 10 ns after a period starts
.func grid(time) {clock_period*floor(time/clock_period)+10n}

* Pause inside shs and again inside shr of each repeated row
Vhold hold_source 0 pwl(0 0
+ {grid(row1+1u)} 0 {grid(row1+1u)+1n} {vdd} {grid(row1+1u)+low_power_pause} {vdd} {grid(row1+1u)+low_power_pause+1n} 0
+ {grid(row1+low_power_pause+6u)} 0 {grid(row1+low_power_pause+6u)+1n} {vdd} {grid(row1+low_power_pause+6u)+low_power_pause} {vdd} {grid(row1+low_power_pause+6u)+low_power_pause+1n} 0
+ {grid(row3+1u)} 0 {grid(row3+1u)+1n} {vdd} {grid(row3+1u)+low_power_pause} {vdd} {grid(row3+1u)+low_power_pause+1n} 0
+ {grid(row3+low_power_pause+6u)} 0 {grid(row3+low_power_pause+6u)+1n} {vdd} {grid(row3+low_power_pause+6u)+low_power_pause} {vdd} {grid(row3+low_power_pause+6u)+low_power_pause+1n} 0
+ {grid(row5+200n)} 0 {grid(row5+200n)+1n} {vdd} {grid(row5+200n)+fast_pause} {vdd} {grid(row5+200n)+fast_pause+1n} 0
+ {grid(row5+fast_pause+1u)} 0 {grid(row5+fast_pause+1u)+1n} {vdd} {grid(row5+fast_pause+1u)+fast_pause} {vdd} {grid(row5+fast_pause+1u)+fast_pause+1n} 0
+ {grid(row7+200n)} 0 {grid(row7+200n)+1n} {vdd} {grid(row7+200n)+fast_pause} {vdd} {grid(row7+200n)+fast_pause+1n} 0
+ {grid(row7+fast_pause+1u)} 0 {grid(row7+fast_pause+1u)+1n} {vdd} {grid(row7+fast_pause+1u)+fast_pause} {vdd} {grid(row7+fast_pause+1u)+fast_pause+1n} 0)

* Set low-power mode inside the last row of the first frame, and fast mode inside row 3
Vfast fast_source 0 pwl(0 {vdd} {row0-fast_row_time+20*clock_period} {vdd} {row0-fast_row_time+20*clock_period+1n} 0
+ {row4-20u} 0 {row4-20u+1n} {vdd})

* Deliver each row's charge in the read phase of the row before it, so no photocurrent flows while it samples
Ipd0 pd0 vss pwl(0 0 {row0-400n} 0 {row0-390n} {full_charge/190n} {row0-210n} {full_charge/190n} {row0-200n} 0)
Ipd1 pd1 vss pwl(0 0 {row1-400n} 0 {row1-390n} {full_charge/190n} {row1-210n} {full_charge/190n} {row1-200n} 0)
Ipd2 pd2 vss pwl(0 0 {row2-400n} 0 {row2-390n} {0/190n} {row2-210n} {0/190n} {row2-200n} 0)
Ipd3 pd3 vss pwl(0 0 {row3-400n} 0 {row3-390n} {0/190n} {row3-210n} {0/190n} {row3-200n} 0)
Ipd4 pd4 vss pwl(0 0 {row4-400n} 0 {row4-390n} {full_charge/190n} {row4-210n} {full_charge/190n} {row4-200n} 0)
Ipd5 pd5 vss pwl(0 0 {row5-400n} 0 {row5-390n} {full_charge/190n} {row5-210n} {full_charge/190n} {row5-200n} 0)
Ipd6 pd6 vss pwl(0 0 {row6-400n} 0 {row6-390n} {0/190n} {row6-210n} {0/190n} {row6-200n} 0)
Ipd7 pd7 vss pwl(0 0 {row7-400n} 0 {row7-390n} {0/190n} {row7-210n} {0/190n} {row7-200n} 0)
.save @ipd0[current] @ipd1[current] @ipd2[current] @ipd3[current] @ipd4[current] @ipd5[current] @ipd6[current] @ipd7[current]

* Keep the hold nodes
.save v(xcolumn.xcore.hold_s) v(xcolumn.xcore.hold_r)

* Pass the run length to the control script
.csparam stop_time={row7+fast_row_time+2*fast_pause+200n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 20n
let hold_s = v(xcolumn.xcore.hold_s)
let hold_r = v(xcolumn.xcore.hold_r)
linearize
wrdata waves.txt all
.endc
.end
