* Readout mismatch for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_LEVELS
.include ../../cells/wires/pixel_wires.spice
.include ../../cells/wires/column_sink_wires.spice
.include ../../cells/wires/column_bias_wires.spice
.include ../../cells/wires/bus_load_wires.spice
.include drive.spice

* Draw each device's own mismatch. The seed is the one that the configuration fixes.
.param MC_MM_SWITCH=1

* Feed the analog blocks, the bias and the logic from separate sources
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vground vss 0 0

* Take the bias reference from a current source with 1 GOhm of output resistance
Ireference vdd_bias ibn 1u
Rreference vdd_bias ibn 1g

* Hold every floating diffusion at the reset level, so each readout reads zero signal
Vfd fd_source 0 {reset_level}

* One column's readout: its pixel follower, sink, core and bus loads
.subckt model_readout fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss
Rfd fd_source pd 10k
Xpixel vdd pd vss vdd sel_line col vss pixel
Xpixel_wires vdd pd vss vdd sel_line col vss pixel_wires
Xsink col vbn vcas sink_fast_line vss column_sink
Xsink_wires col vbn vcas sink_fast_line vss column_sink_wires
Xcore col shs_line shr_line cb_line colsel_n_line bus_s bus_r vss readout_core
Xload_s bus_s vbp colsel_n_line vdd vss bus_load
Xload_s_wires bus_s vbp colsel_n_line vdd vss bus_load_wires
Xload_r bus_r vbp colsel_n_line vdd vss bus_load
Xload_r_wires bus_r vbp colsel_n_line vdd vss bus_load_wires
Xbus_line_s bus_s vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
Xbus_line_r bus_r vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
.ends model_readout

* readout 1 of 8
Xreadout1 fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss model_readout

* readout 2 of 8
Xreadout2 fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss model_readout

* readout 3 of 8
Xreadout3 fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss model_readout

* readout 4 of 8
Xreadout4 fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss model_readout

* readout 5 of 8
Xreadout5 fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss model_readout

* readout 6 of 8
Xreadout6 fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss model_readout

* readout 7 of 8
Xreadout7 fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss model_readout

* readout 8 of 8
Xreadout8 fd_source sel_line shs_line shr_line cb_line colsel_n_line sink_fast_line vbn vcas vbp vdd vss model_readout

* bias shared by the eight readouts
Xbias ibn vbn vcas vbp vdd_bias vss column_bias
Xbias_wires ibn vbn vcas vbp vdd_bias vss column_bias_wires

* row and column control drivers
Xdrive_sel sel0 vss vss vdd_logic vdd_logic sel_line sky130_fd_sc_hd__buf_4
Xdrive_sink_fast sink_fast vss vss vdd_logic vdd_logic sink_fast_line sky130_fd_sc_hd__buf_8
Xdrive_shs shs vss vss vdd_logic vdd_logic shs_line sky130_fd_sc_hd__buf_8
Xdrive_shr shr vss vss vdd_logic vdd_logic shr_line sky130_fd_sc_hd__buf_8
Xdrive_cb cb vss vss vdd_logic vdd_logic cb_line sky130_fd_sc_hd__buf_8
Xdrive_colsel_n colsel_n vss vss vdd_logic vdd_logic colsel_n_line sky130_fd_sc_hd__buf_8

* Keep each readout's column, holds and bus lines
.save v(sel0)
.save v(xreadout1.col) v(xreadout1.xcore.hold_s) v(xreadout1.xcore.hold_r) v(xreadout1.bus_s) v(xreadout1.bus_r)
.save v(xreadout2.col) v(xreadout2.xcore.hold_s) v(xreadout2.xcore.hold_r) v(xreadout2.bus_s) v(xreadout2.bus_r)
.save v(xreadout3.col) v(xreadout3.xcore.hold_s) v(xreadout3.xcore.hold_r) v(xreadout3.bus_s) v(xreadout3.bus_r)
.save v(xreadout4.col) v(xreadout4.xcore.hold_s) v(xreadout4.xcore.hold_r) v(xreadout4.bus_s) v(xreadout4.bus_r)
.save v(xreadout5.col) v(xreadout5.xcore.hold_s) v(xreadout5.xcore.hold_r) v(xreadout5.bus_s) v(xreadout5.bus_r)
.save v(xreadout6.col) v(xreadout6.xcore.hold_s) v(xreadout6.xcore.hold_r) v(xreadout6.bus_s) v(xreadout6.bus_r)
.save v(xreadout7.col) v(xreadout7.xcore.hold_s) v(xreadout7.xcore.hold_r) v(xreadout7.bus_s) v(xreadout7.bus_r)
.save v(xreadout8.col) v(xreadout8.xcore.hold_s) v(xreadout8.xcore.hold_r) v(xreadout8.bus_s) v(xreadout8.bus_r)

* Read three rows and measure the last. The first read starts from the operating point. The third read moves
* every readout by 50 to 80 uV against the second, but their spread by less than 2 uV, and the model takes only
* the spread.
.csparam stop_time={edge(2, 38)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_time 0 5n
let sel = v(sel0)
let col_1 = v(xreadout1.col)
let hold_s_1 = v(xreadout1.xcore.hold_s)
let hold_r_1 = v(xreadout1.xcore.hold_r)
let bus_s_1 = v(xreadout1.bus_s)
let bus_r_1 = v(xreadout1.bus_r)
let col_2 = v(xreadout2.col)
let hold_s_2 = v(xreadout2.xcore.hold_s)
let hold_r_2 = v(xreadout2.xcore.hold_r)
let bus_s_2 = v(xreadout2.bus_s)
let bus_r_2 = v(xreadout2.bus_r)
let col_3 = v(xreadout3.col)
let hold_s_3 = v(xreadout3.xcore.hold_s)
let hold_r_3 = v(xreadout3.xcore.hold_r)
let bus_s_3 = v(xreadout3.bus_s)
let bus_r_3 = v(xreadout3.bus_r)
let col_4 = v(xreadout4.col)
let hold_s_4 = v(xreadout4.xcore.hold_s)
let hold_r_4 = v(xreadout4.xcore.hold_r)
let bus_s_4 = v(xreadout4.bus_s)
let bus_r_4 = v(xreadout4.bus_r)
let col_5 = v(xreadout5.col)
let hold_s_5 = v(xreadout5.xcore.hold_s)
let hold_r_5 = v(xreadout5.xcore.hold_r)
let bus_s_5 = v(xreadout5.bus_s)
let bus_r_5 = v(xreadout5.bus_r)
let col_6 = v(xreadout6.col)
let hold_s_6 = v(xreadout6.xcore.hold_s)
let hold_r_6 = v(xreadout6.xcore.hold_r)
let bus_s_6 = v(xreadout6.bus_s)
let bus_r_6 = v(xreadout6.bus_r)
let col_7 = v(xreadout7.col)
let hold_s_7 = v(xreadout7.xcore.hold_s)
let hold_r_7 = v(xreadout7.xcore.hold_r)
let bus_s_7 = v(xreadout7.bus_s)
let bus_r_7 = v(xreadout7.bus_r)
let col_8 = v(xreadout8.col)
let hold_s_8 = v(xreadout8.xcore.hold_s)
let hold_r_8 = v(xreadout8.xcore.hold_r)
let bus_s_8 = v(xreadout8.bus_s)
let bus_r_8 = v(xreadout8.bus_r)
wrdata mismatch.txt sel col_1 hold_s_1 hold_r_1 bus_s_1 bus_r_1 col_2 hold_s_2 hold_r_2 bus_s_2 bus_r_2 col_3 hold_s_3 hold_r_3 bus_s_3 bus_r_3 col_4 hold_s_4 hold_r_4 bus_s_4 bus_r_4 col_5 hold_s_5 hold_r_5 bus_s_5 bus_r_5 col_6 hold_s_6 hold_r_6 bus_s_6 bus_r_6 col_7 hold_s_7 hold_r_7 bus_s_7 bus_r_7 col_8 hold_s_8 hold_r_8 bus_s_8 bus_r_8
.endc
.end
