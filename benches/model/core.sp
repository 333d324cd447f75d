* Readout core for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_LEVELS
.include ../../cells/wires/pixel_wires.spice
.include ../../cells/wires/column_sink_wires.spice
.include ../../cells/wires/column_bias_wires.spice
.include ../../cells/wires/bus_load_wires.spice
.include drive.spice

* Feed the analog blocks, the bias and the logic from separate sources
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vground vss 0 0

* Take the bias reference from a current source with 1 GOhm of output resistance
Ireference vdd_bias ibn 1u
Rreference vdd_bias ibn 1g

* Drive the floating diffusion to the levels that the pixel run found at its sampling instants, each row's
* signal level up to its reset and then the reset level until the next row's charge arrives. The reset switch
* stays off, so the column sees the pixel follower as it does in a frame. Through 10 kOhm the follower gate
* settles within a nanosecond.
Vfd fd_source 0 pwl(0 {signal_level2} {edge(0, 12)} {signal_level2} {edge(0, 12)+1n} {reset_level} {edge(0, 30)} {reset_level}
+ {edge(0, 30)+1n} {signal_level2} {edge(1, 12)} {signal_level2} {edge(1, 12)+1n} {reset_level} {edge(1, 30)} {reset_level}
+ {edge(1, 30)+1n} {signal_level2} {edge(2, 12)} {signal_level2} {edge(2, 12)+1n} {reset_level} {edge(2, 30)} {reset_level}
+ {edge(2, 30)+1n} {signal_level3} {edge(3, 12)} {signal_level3} {edge(3, 12)+1n} {reset_level} {edge(3, 30)} {reset_level}
+ {edge(3, 30)+1n} {signal_level4} {edge(4, 12)} {signal_level4} {edge(4, 12)+1n} {reset_level} {edge(4, 30)} {reset_level}
+ {edge(4, 30)+1n} {signal_level5} {edge(5, 12)} {signal_level5} {edge(5, 12)+1n} {reset_level} {edge(5, 30)} {reset_level}
+ {edge(5, 30)+1n} {signal_level6} {edge(6, 12)} {signal_level6} {edge(6, 12)+1n} {reset_level} {edge(6, 30)} {reset_level}
+ {edge(6, 30)+1n} {signal_level7} {edge(7, 12)} {signal_level7} {edge(7, 12)+1n} {reset_level} {edge(7, 30)} {reset_level}
+ {edge(7, 30)+1n} {signal_level8} {edge(8, 12)} {signal_level8} {edge(8, 12)+1n} {reset_level} {edge(8, 30)} {reset_level}
+ {edge(8, 30)+1n} {signal_level9} {edge(9, 12)} {signal_level9} {edge(9, 12)+1n} {reset_level} {edge(9, 30)} {reset_level}
+ {edge(9, 30)+1n} {signal_level10} {edge(10, 12)} {signal_level10} {edge(10, 12)+1n} {reset_level} {edge(10, 30)} {reset_level}
+ {edge(10, 30)+1n} {signal_level11} {edge(11, 12)} {signal_level11} {edge(11, 12)+1n} {reset_level} {edge(11, 30)} {reset_level}
+ {edge(11, 30)+1n} {signal_level12} {edge(12, 12)} {signal_level12} {edge(12, 12)+1n} {reset_level} {edge(12, 30)} {reset_level}
+ {edge(12, 30)+1n} {signal_level13} {edge(13, 12)} {signal_level13} {edge(13, 12)+1n} {reset_level} {edge(13, 30)} {reset_level}
+ {edge(13, 30)+1n} {signal_level14} {edge(14, 12)} {signal_level14} {edge(14, 12)+1n} {reset_level} {edge(14, 30)} {reset_level}
+ {edge(14, 30)+1n} {signal_level15} {edge(15, 12)} {signal_level15} {edge(15, 12)+1n} {reset_level} {edge(15, 30)} {reset_level})
Rfd fd_source pd 10k

* pixel follower and select on the column line
Xdrive_sel sel0 vss vss vdd_logic vdd_logic sel_line sky130_fd_sc_hd__buf_4
Xpixel vdd pd vss vdd sel_line col vss pixel
Xpixel_wires vdd pd vss vdd sel_line col vss pixel_wires

* column sink with its fast leg on
Xdrive_sink_fast sink_fast vss vss vdd_logic vdd_logic sink_fast_line sky130_fd_sc_hd__buf_8
Xsink col vbn vcas sink_fast_line vss column_sink
Xsink_wires col vbn vcas sink_fast_line vss column_sink_wires

* bias for the sink and the bus loads
Xbias ibn vbn vcas vbp vdd_bias vss column_bias
Xbias_wires ibn vbn vcas vbp vdd_bias vss column_bias_wires

* column control drivers
Xdrive_shs shs vss vss vdd_logic vdd_logic shs_line sky130_fd_sc_hd__buf_8
Xdrive_shr shr vss vss vdd_logic vdd_logic shr_line sky130_fd_sc_hd__buf_8
Xdrive_cb cb vss vss vdd_logic vdd_logic cb_line sky130_fd_sc_hd__buf_8
Xdrive_colsel_n colsel_n vss vss vdd_logic vdd_logic colsel_n_line sky130_fd_sc_hd__buf_8

* readout core
Xcore col shs_line shr_line cb_line colsel_n_line bus_s bus_r vss readout_core

* bus loads, one for each line of the bus pair
Xload_s bus_s vbp colsel_n_line vdd vss bus_load
Xload_s_wires bus_s vbp colsel_n_line vdd vss bus_load_wires
Xload_r bus_r vbp colsel_n_line vdd vss bus_load
Xload_r_wires bus_r vbp colsel_n_line vdd vss bus_load_wires

* bus line loads, 0.7 pF each for 0.5 pF of wiring and the next stage's 0.2 pF
Xbus_line_s bus_s vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
Xbus_line_r bus_r vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* Keep the nodes that the model reads
.save v(sel0) v(col) v(xcore.hold_s) v(xcore.hold_r) v(xcore.source_s) v(xcore.source_r) v(bus_s) v(bus_r)

* Stop after the A2 strobe of row 15
.csparam stop_time={edge(15, 38)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_time 0 5n
let sel = v(sel0)
let column = v(col)
let hold_s = v(xcore.hold_s)
let hold_r = v(xcore.hold_r)
let source_s = v(xcore.source_s)
let source_r = v(xcore.source_r)
wrdata core.txt sel column hold_s hold_r source_s source_r bus_s bus_r
.endc
.end
