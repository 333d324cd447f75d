* Whole column in both modes
.include lib/fixture.spice
.include lib/row_drivers.spice

* Set the ramp and the bright row
.param charge_step=0.22f
.param bright_charge=8f

* Scan every row, then row 0 alone from row 15 of the low-power frame on
.param window_first=0
.param window_last=15
.param window_change={low_power_frame+15*low_power_row_time+1u}
.param window_first_after=0
.param window_last_after=0

* Set the frames: one that only resets the pixels, the fast ramp, then the low-power ramp
.param fast_frame={first_row+16*fast_row_time}
.param low_power_frame={fast_frame+16*fast_row_time}

* Set the reads of row 0 alone: three in low-power mode, four fast, and one more in low-power mode
.param single={low_power_frame+16*low_power_row_time}
.param first_fast={single+3*low_power_row_time}
.param last_low_power={first_fast+4*fast_row_time}
.param last_a2={last_low_power+212*clock_period}

* Deliver the charges in read phases, after the previous reset of each pixel and before its next sel.
* The ramps go in the read phase of row 15 of the frame before, the bright charges in the read phase
* of the row before the bright read.
.param fast_ramp={fast_frame-fast_row_time+30*clock_period}
.param low_power_ramp={low_power_frame-fast_row_time+30*clock_period}
.param low_power_bright={single-low_power_row_time+205*clock_period}
.param fast_bright={first_fast+30*clock_period}

* Move the mode pin inside signal samples: low in row 15 of the fast ramp, high in the third
* low-power read of row 0 alone, and low again in the fourth fast read
Vfast fast_source 0 pwl(0 {vdd} {low_power_frame-fast_row_time+200n} {vdd} {low_power_frame-fast_row_time+201n} 0
+ {single+2*low_power_row_time+1u} 0 {single+2*low_power_row_time+1u+1n} {vdd}
+ {first_fast+3*fast_row_time+200n} {vdd} {first_fast+3*fast_row_time+201n} 0)
Vhold hold_source 0 0

* photocurrents: both ramps on every row, and two bright charges on row 0
Ipd0 pd0 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {0*charge_step/190n} {fast_ramp+190n} {0*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {0*charge_step/190n} {low_power_ramp+190n} {0*charge_step/190n} {low_power_ramp+200n} 0 {low_power_bright} 0 {low_power_bright+10n} {bright_charge/190n} {low_power_bright+190n} {bright_charge/190n} {low_power_bright+200n} 0 {fast_bright} 0 {fast_bright+10n} {bright_charge/190n} {fast_bright+190n} {bright_charge/190n} {fast_bright+200n} 0)
Ipd1 pd1 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {1*charge_step/190n} {fast_ramp+190n} {1*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {1*charge_step/190n} {low_power_ramp+190n} {1*charge_step/190n} {low_power_ramp+200n} 0)
Ipd2 pd2 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {2*charge_step/190n} {fast_ramp+190n} {2*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {2*charge_step/190n} {low_power_ramp+190n} {2*charge_step/190n} {low_power_ramp+200n} 0)
Ipd3 pd3 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {3*charge_step/190n} {fast_ramp+190n} {3*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {3*charge_step/190n} {low_power_ramp+190n} {3*charge_step/190n} {low_power_ramp+200n} 0)
Ipd4 pd4 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {4*charge_step/190n} {fast_ramp+190n} {4*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {4*charge_step/190n} {low_power_ramp+190n} {4*charge_step/190n} {low_power_ramp+200n} 0)
Ipd5 pd5 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {5*charge_step/190n} {fast_ramp+190n} {5*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {5*charge_step/190n} {low_power_ramp+190n} {5*charge_step/190n} {low_power_ramp+200n} 0)
Ipd6 pd6 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {6*charge_step/190n} {fast_ramp+190n} {6*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {6*charge_step/190n} {low_power_ramp+190n} {6*charge_step/190n} {low_power_ramp+200n} 0)
Ipd7 pd7 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {7*charge_step/190n} {fast_ramp+190n} {7*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {7*charge_step/190n} {low_power_ramp+190n} {7*charge_step/190n} {low_power_ramp+200n} 0)
Ipd8 pd8 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {8*charge_step/190n} {fast_ramp+190n} {8*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {8*charge_step/190n} {low_power_ramp+190n} {8*charge_step/190n} {low_power_ramp+200n} 0)
Ipd9 pd9 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {9*charge_step/190n} {fast_ramp+190n} {9*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {9*charge_step/190n} {low_power_ramp+190n} {9*charge_step/190n} {low_power_ramp+200n} 0)
Ipd10 pd10 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {10*charge_step/190n} {fast_ramp+190n} {10*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {10*charge_step/190n} {low_power_ramp+190n} {10*charge_step/190n} {low_power_ramp+200n} 0)
Ipd11 pd11 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {11*charge_step/190n} {fast_ramp+190n} {11*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {11*charge_step/190n} {low_power_ramp+190n} {11*charge_step/190n} {low_power_ramp+200n} 0)
Ipd12 pd12 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {12*charge_step/190n} {fast_ramp+190n} {12*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {12*charge_step/190n} {low_power_ramp+190n} {12*charge_step/190n} {low_power_ramp+200n} 0)
Ipd13 pd13 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {13*charge_step/190n} {fast_ramp+190n} {13*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {13*charge_step/190n} {low_power_ramp+190n} {13*charge_step/190n} {low_power_ramp+200n} 0)
Ipd14 pd14 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {14*charge_step/190n} {fast_ramp+190n} {14*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {14*charge_step/190n} {low_power_ramp+190n} {14*charge_step/190n} {low_power_ramp+200n} 0)
Ipd15 pd15 vss pwl(0 0 {fast_ramp} 0 {fast_ramp+10n} {15*charge_step/190n} {fast_ramp+190n} {15*charge_step/190n} {fast_ramp+200n} 0 {low_power_ramp} 0 {low_power_ramp+10n} {15*charge_step/190n} {low_power_ramp+190n} {15*charge_step/190n} {low_power_ramp+200n} 0)
.save @ipd0[current] @ipd1[current] @ipd2[current] @ipd3[current] @ipd4[current] @ipd5[current] @ipd6[current] @ipd7[current] @ipd8[current] @ipd9[current] @ipd10[current] @ipd11[current] @ipd12[current] @ipd13[current] @ipd14[current] @ipd15[current]

* Stop half a clock after the last A2 strobe falls
.csparam stop_time={last_a2+clock_period/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 3n
linearize
wrdata waves.txt all
.endc
.end
