* Whole column in both modes
.include lib/fixture.spice

* Set the ramp and the bright frame
.param charge_step=0.22f
.param bright_charge=8f

* Set the frame starts: fast, low power, then four fast frames
.param frame2={first_row+16*fast_row_time}
.param frame3={frame2+16*low_power_row_time}
.param frame4={frame3+16*fast_row_time}
.param frame5={frame4+16*fast_row_time}
.param frame6={frame5+16*fast_row_time}

* Deliver the charges in the read phase of row 15 of the frame before, after every row's reset
.param low_power_ramp={frame2-fast_row_time+31*clock_period}
.param fast_ramp={frame3-low_power_row_time+240*clock_period}
.param bright={frame4-fast_row_time+31*clock_period}

* Move the mode pin inside a row: low in the sample phase of row 15 of frame 1, high in that of frame 2.
* The sequencer must hold fast_row until the row has been read.
Vfast fast_source 0 pwl(0 {vdd} {frame2-fast_row_time+20*clock_period} {vdd} {frame2-fast_row_time+20*clock_period+1n} 0
+ {frame3-low_power_row_time+100*clock_period} 0 {frame3-low_power_row_time+100*clock_period+1n} {vdd})
Vhold hold_source 0 0

* photocurrents: a ramp read in low-power mode, the same ramp in fast mode, a bright frame, then two dark frames
Ipd0 pd0 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {0*charge_step/190n} {low_power_ramp+190n} {0*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {0*charge_step/190n} {fast_ramp+190n} {0*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd1 pd1 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {1*charge_step/190n} {low_power_ramp+190n} {1*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {1*charge_step/190n} {fast_ramp+190n} {1*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd2 pd2 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {2*charge_step/190n} {low_power_ramp+190n} {2*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {2*charge_step/190n} {fast_ramp+190n} {2*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd3 pd3 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {3*charge_step/190n} {low_power_ramp+190n} {3*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {3*charge_step/190n} {fast_ramp+190n} {3*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd4 pd4 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {4*charge_step/190n} {low_power_ramp+190n} {4*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {4*charge_step/190n} {fast_ramp+190n} {4*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd5 pd5 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {5*charge_step/190n} {low_power_ramp+190n} {5*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {5*charge_step/190n} {fast_ramp+190n} {5*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd6 pd6 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {6*charge_step/190n} {low_power_ramp+190n} {6*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {6*charge_step/190n} {fast_ramp+190n} {6*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd7 pd7 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {7*charge_step/190n} {low_power_ramp+190n} {7*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {7*charge_step/190n} {fast_ramp+190n} {7*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd8 pd8 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {8*charge_step/190n} {low_power_ramp+190n} {8*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {8*charge_step/190n} {fast_ramp+190n} {8*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd9 pd9 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {9*charge_step/190n} {low_power_ramp+190n} {9*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {9*charge_step/190n} {fast_ramp+190n} {9*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd10 pd10 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {10*charge_step/190n} {low_power_ramp+190n} {10*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {10*charge_step/190n} {fast_ramp+190n} {10*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd11 pd11 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {11*charge_step/190n} {low_power_ramp+190n} {11*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {11*charge_step/190n} {fast_ramp+190n} {11*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd12 pd12 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {12*charge_step/190n} {low_power_ramp+190n} {12*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {12*charge_step/190n} {fast_ramp+190n} {12*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd13 pd13 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {13*charge_step/190n} {low_power_ramp+190n} {13*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {13*charge_step/190n} {fast_ramp+190n} {13*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd14 pd14 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {14*charge_step/190n} {low_power_ramp+190n} {14*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {14*charge_step/190n} {fast_ramp+190n} {14*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
Ipd15 pd15 vss pwl(0 0 {low_power_ramp} 0 {low_power_ramp+10n} {15*charge_step/190n} {low_power_ramp+190n} {15*charge_step/190n} {low_power_ramp+200n} 0 {fast_ramp} 0 {fast_ramp+10n} {15*charge_step/190n} {fast_ramp+190n} {15*charge_step/190n} {fast_ramp+200n} 0 {bright} 0 {bright+10n} {bright_charge/190n} {bright+190n} {bright_charge/190n} {bright+200n} 0)
.save @ipd0[current] @ipd1[current] @ipd2[current] @ipd3[current] @ipd4[current] @ipd5[current] @ipd6[current] @ipd7[current] @ipd8[current] @ipd9[current] @ipd10[current] @ipd11[current] @ipd12[current] @ipd13[current] @ipd14[current] @ipd15[current]

* Pass the run length to the control script
.csparam stop_time={frame6+16*fast_row_time+200n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 20n
linearize
wrdata waves.txt all
.endc
.end
