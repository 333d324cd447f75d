* Pixel on its column line for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../cells/row_driver.spice
.include ../../cells/wires/pixel_wires.spice
.include ../../cells/wires/column_sink_wires.spice
.include ../../cells/wires/column_bias_wires.spice
.include drive.spice

* Step the photo-charge by 0.55 fC a row from row 2 on, up to 7.15 fC in row 15.
* Rows 0 and 1 are dark and clear the history of the start.
.param charge_step=0.55f

* Feed the pixel, the bias, the reset lines and the logic from separate sources
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vreset_supply vdd_reset 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vground vss 0 0

* Take the bias reference from a current source with 1 GOhm of output resistance
Ireference vdd_bias ibn 1u
Rreference vdd_bias ibn 1g

* pixel with its row driver and a kit photodiode of 3.2 um by 3.2 um
Xrow_driver rst0 rd0 sel0 rst_line rd_line sel_line vdd_reset vdd_logic vss row_driver
Xpixel vdd pd rst_line rd_line sel_line col vss pixel
Xpixel_wires vdd pd rst_line rd_line sel_line col vss pixel_wires
Xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8

* column sink with its fast leg on
Xdrive_sink_fast sink_fast vss vss vdd_logic vdd_logic sink_fast_line sky130_fd_sc_hd__buf_8
Xsink col vbn vcas sink_fast_line vss column_sink
Xsink_wires col vbn vcas sink_fast_line vss column_sink_wires

* bias for the sink
Xbias ibn vbn vcas vbp vdd_bias vss column_bias
Xbias_wires ibn vbn vcas vbp vdd_bias vss column_bias_wires

* Deliver each row's charge in the read phase of the row before, 190 ns at full level with 10 ns edges
Ipd pd vss pwl(0 0
+ {edge(2, 30)} 0 {edge(2, 30)+10n} {1*charge_step/190n} {edge(2, 30)+190n} {1*charge_step/190n} {edge(2, 30)+200n} 0
+ {edge(3, 30)} 0 {edge(3, 30)+10n} {2*charge_step/190n} {edge(3, 30)+190n} {2*charge_step/190n} {edge(3, 30)+200n} 0
+ {edge(4, 30)} 0 {edge(4, 30)+10n} {3*charge_step/190n} {edge(4, 30)+190n} {3*charge_step/190n} {edge(4, 30)+200n} 0
+ {edge(5, 30)} 0 {edge(5, 30)+10n} {4*charge_step/190n} {edge(5, 30)+190n} {4*charge_step/190n} {edge(5, 30)+200n} 0
+ {edge(6, 30)} 0 {edge(6, 30)+10n} {5*charge_step/190n} {edge(6, 30)+190n} {5*charge_step/190n} {edge(6, 30)+200n} 0
+ {edge(7, 30)} 0 {edge(7, 30)+10n} {6*charge_step/190n} {edge(7, 30)+190n} {6*charge_step/190n} {edge(7, 30)+200n} 0
+ {edge(8, 30)} 0 {edge(8, 30)+10n} {7*charge_step/190n} {edge(8, 30)+190n} {7*charge_step/190n} {edge(8, 30)+200n} 0
+ {edge(9, 30)} 0 {edge(9, 30)+10n} {8*charge_step/190n} {edge(9, 30)+190n} {8*charge_step/190n} {edge(9, 30)+200n} 0
+ {edge(10, 30)} 0 {edge(10, 30)+10n} {9*charge_step/190n} {edge(10, 30)+190n} {9*charge_step/190n} {edge(10, 30)+200n} 0
+ {edge(11, 30)} 0 {edge(11, 30)+10n} {10*charge_step/190n} {edge(11, 30)+190n} {10*charge_step/190n} {edge(11, 30)+200n} 0
+ {edge(12, 30)} 0 {edge(12, 30)+10n} {11*charge_step/190n} {edge(12, 30)+190n} {11*charge_step/190n} {edge(12, 30)+200n} 0
+ {edge(13, 30)} 0 {edge(13, 30)+10n} {12*charge_step/190n} {edge(13, 30)+190n} {12*charge_step/190n} {edge(13, 30)+200n} 0
+ {edge(14, 30)} 0 {edge(14, 30)+10n} {13*charge_step/190n} {edge(14, 30)+190n} {13*charge_step/190n} {edge(14, 30)+200n} 0)

* Keep the nodes that the model reads
.save v(sel0) v(pd) v(col) @ipd[current]

* Stop after the reset sample of row 15
.csparam stop_time={edge(15, 29)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_time 0 5n
let sel = v(sel0)
let fd = v(pd)
let column = v(col)
let photocurrent = @ipd[current]
wrdata pixel.txt sel fd column photocurrent
.endc
.end
