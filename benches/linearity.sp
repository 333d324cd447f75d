* Linear range in fast mode
.include lib/fixture.spice
.include lib/eight_row_drivers.spice

* Set 24 charges past saturation, three steps apart on each row across the last three frames
.param charge_step=0.47f

* Scan rows 0 to 7, and never move the window (its change lies past the end of the run)
.param window_first=0
.param window_last=7
.param window_change=1
.param window_first_after=0
.param window_last_after=7

* Set the frames. The first frame only resets the pixels, and the second reads them dark, because the
* first reset still carries about 4 mV of the history of a row that starts the run saturated in every column.
.param frame2={first_row+16*fast_row_time}
.param frame3={frame2+8*fast_row_time}
.param frame4={frame3+8*fast_row_time}
.param last_a2={frame4+7*fast_row_time+37*clock_period}

* Deliver each frame's charges in the read phase of row 7 of the frame before it
.param first_delivery={frame2-fast_row_time+30*clock_period}
.param second_delivery={frame3-fast_row_time+30*clock_period}
.param third_delivery={frame4-fast_row_time+30*clock_period}

* Hold the mode pin high and never pause the clock
Vfast fast_source 0 {vdd}
Vhold hold_source 0 0

* photocurrents
Ipd0 pd0 vss pwl(0 0 {first_delivery} 0 {first_delivery+10n} {0*charge_step/190n} {first_delivery+190n} {0*charge_step/190n} {first_delivery+200n} 0 {second_delivery} 0 {second_delivery+10n} {1*charge_step/190n} {second_delivery+190n} {1*charge_step/190n} {second_delivery+200n} 0 {third_delivery} 0 {third_delivery+10n} {2*charge_step/190n} {third_delivery+190n} {2*charge_step/190n} {third_delivery+200n} 0)
Ipd1 pd1 vss pwl(0 0 {first_delivery} 0 {first_delivery+10n} {3*charge_step/190n} {first_delivery+190n} {3*charge_step/190n} {first_delivery+200n} 0 {second_delivery} 0 {second_delivery+10n} {4*charge_step/190n} {second_delivery+190n} {4*charge_step/190n} {second_delivery+200n} 0 {third_delivery} 0 {third_delivery+10n} {5*charge_step/190n} {third_delivery+190n} {5*charge_step/190n} {third_delivery+200n} 0)
Ipd2 pd2 vss pwl(0 0 {first_delivery} 0 {first_delivery+10n} {6*charge_step/190n} {first_delivery+190n} {6*charge_step/190n} {first_delivery+200n} 0 {second_delivery} 0 {second_delivery+10n} {7*charge_step/190n} {second_delivery+190n} {7*charge_step/190n} {second_delivery+200n} 0 {third_delivery} 0 {third_delivery+10n} {8*charge_step/190n} {third_delivery+190n} {8*charge_step/190n} {third_delivery+200n} 0)
Ipd3 pd3 vss pwl(0 0 {first_delivery} 0 {first_delivery+10n} {9*charge_step/190n} {first_delivery+190n} {9*charge_step/190n} {first_delivery+200n} 0 {second_delivery} 0 {second_delivery+10n} {10*charge_step/190n} {second_delivery+190n} {10*charge_step/190n} {second_delivery+200n} 0 {third_delivery} 0 {third_delivery+10n} {11*charge_step/190n} {third_delivery+190n} {11*charge_step/190n} {third_delivery+200n} 0)
Ipd4 pd4 vss pwl(0 0 {first_delivery} 0 {first_delivery+10n} {12*charge_step/190n} {first_delivery+190n} {12*charge_step/190n} {first_delivery+200n} 0 {second_delivery} 0 {second_delivery+10n} {13*charge_step/190n} {second_delivery+190n} {13*charge_step/190n} {second_delivery+200n} 0 {third_delivery} 0 {third_delivery+10n} {14*charge_step/190n} {third_delivery+190n} {14*charge_step/190n} {third_delivery+200n} 0)
Ipd5 pd5 vss pwl(0 0 {first_delivery} 0 {first_delivery+10n} {15*charge_step/190n} {first_delivery+190n} {15*charge_step/190n} {first_delivery+200n} 0 {second_delivery} 0 {second_delivery+10n} {16*charge_step/190n} {second_delivery+190n} {16*charge_step/190n} {second_delivery+200n} 0 {third_delivery} 0 {third_delivery+10n} {17*charge_step/190n} {third_delivery+190n} {17*charge_step/190n} {third_delivery+200n} 0)
Ipd6 pd6 vss pwl(0 0 {first_delivery} 0 {first_delivery+10n} {18*charge_step/190n} {first_delivery+190n} {18*charge_step/190n} {first_delivery+200n} 0 {second_delivery} 0 {second_delivery+10n} {19*charge_step/190n} {second_delivery+190n} {19*charge_step/190n} {second_delivery+200n} 0 {third_delivery} 0 {third_delivery+10n} {20*charge_step/190n} {third_delivery+190n} {20*charge_step/190n} {third_delivery+200n} 0)
Ipd7 pd7 vss pwl(0 0 {first_delivery} 0 {first_delivery+10n} {21*charge_step/190n} {first_delivery+190n} {21*charge_step/190n} {first_delivery+200n} 0 {second_delivery} 0 {second_delivery+10n} {22*charge_step/190n} {second_delivery+190n} {22*charge_step/190n} {second_delivery+200n} 0 {third_delivery} 0 {third_delivery+10n} {23*charge_step/190n} {third_delivery+190n} {23*charge_step/190n} {third_delivery+200n} 0)
.save @ipd0[current] @ipd1[current] @ipd2[current] @ipd3[current] @ipd4[current] @ipd5[current] @ipd6[current] @ipd7[current]

* Keep the column line for its dark level
.save v(xcolumn.col)

* Stop half a clock after the last A2 strobe falls
.csparam stop_time={last_a2+clock_period/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 3n
let col = v(xcolumn.col)
linearize
wrdata waves.txt all
.endc
.end
