* Dulco column top level
.include pixel.spice
.include column_sink.spice
.include column_bias.spice
.include bus_load.spice
.include readout_core.spice
.include array_load.spice
.include wires/pixel_wires.spice
.include wires/column_sink_wires.spice
.include wires/column_bias_wires.spice
.include wires/bus_load_wires.spice
.include wires/array_load_wires.spice
.include wires/column_wires.spice

.subckt column vdd vdd_bias vdd_logic vss ibn
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ rst_line0 rst_line1 rst_line2 rst_line3 rst_line4 rst_line5 rst_line6 rst_line7 rst_line8 rst_line9 rst_line10 rst_line11 rst_line12 rst_line13 rst_line14 rst_line15
+ rd_line0 rd_line1 rd_line2 rd_line3 rd_line4 rd_line5 rd_line6 rd_line7 rd_line8 rd_line9 rd_line10 rd_line11 rd_line12 rd_line13 rd_line14 rd_line15
+ sel_line0 sel_line1 sel_line2 sel_line3 sel_line4 sel_line5 sel_line6 sel_line7 sel_line8 sel_line9 sel_line10 sel_line11 sel_line12 sel_line13 sel_line14 sel_line15
+ shs shr cb colsel_n sink_fast bus_s bus_r

* pixel array
Xpixel0 vdd pd0 rst_line0 rd_line0 sel_line0 col vss pixel
Xpixel0_wires vdd pd0 rst_line0 rd_line0 sel_line0 col vss pixel_wires
Xpixel1 vdd pd1 rst_line1 rd_line1 sel_line1 col vss pixel
Xpixel1_wires vdd pd1 rst_line1 rd_line1 sel_line1 col vss pixel_wires
Xpixel2 vdd pd2 rst_line2 rd_line2 sel_line2 col vss pixel
Xpixel2_wires vdd pd2 rst_line2 rd_line2 sel_line2 col vss pixel_wires
Xpixel3 vdd pd3 rst_line3 rd_line3 sel_line3 col vss pixel
Xpixel3_wires vdd pd3 rst_line3 rd_line3 sel_line3 col vss pixel_wires
Xpixel4 vdd pd4 rst_line4 rd_line4 sel_line4 col vss pixel
Xpixel4_wires vdd pd4 rst_line4 rd_line4 sel_line4 col vss pixel_wires
Xpixel5 vdd pd5 rst_line5 rd_line5 sel_line5 col vss pixel
Xpixel5_wires vdd pd5 rst_line5 rd_line5 sel_line5 col vss pixel_wires
Xpixel6 vdd pd6 rst_line6 rd_line6 sel_line6 col vss pixel
Xpixel6_wires vdd pd6 rst_line6 rd_line6 sel_line6 col vss pixel_wires
Xpixel7 vdd pd7 rst_line7 rd_line7 sel_line7 col vss pixel
Xpixel7_wires vdd pd7 rst_line7 rd_line7 sel_line7 col vss pixel_wires
Xpixel8 vdd pd8 rst_line8 rd_line8 sel_line8 col vss pixel
Xpixel8_wires vdd pd8 rst_line8 rd_line8 sel_line8 col vss pixel_wires
Xpixel9 vdd pd9 rst_line9 rd_line9 sel_line9 col vss pixel
Xpixel9_wires vdd pd9 rst_line9 rd_line9 sel_line9 col vss pixel_wires
Xpixel10 vdd pd10 rst_line10 rd_line10 sel_line10 col vss pixel
Xpixel10_wires vdd pd10 rst_line10 rd_line10 sel_line10 col vss pixel_wires
Xpixel11 vdd pd11 rst_line11 rd_line11 sel_line11 col vss pixel
Xpixel11_wires vdd pd11 rst_line11 rd_line11 sel_line11 col vss pixel_wires
Xpixel12 vdd pd12 rst_line12 rd_line12 sel_line12 col vss pixel
Xpixel12_wires vdd pd12 rst_line12 rd_line12 sel_line12 col vss pixel_wires
Xpixel13 vdd pd13 rst_line13 rd_line13 sel_line13 col vss pixel
Xpixel13_wires vdd pd13 rst_line13 rd_line13 sel_line13 col vss pixel_wires
Xpixel14 vdd pd14 rst_line14 rd_line14 sel_line14 col vss pixel
Xpixel14_wires vdd pd14 rst_line14 rd_line14 sel_line14 col vss pixel_wires
Xpixel15 vdd pd15 rst_line15 rd_line15 sel_line15 col vss pixel
Xpixel15_wires vdd pd15 rst_line15 rd_line15 sel_line15 col vss pixel_wires

* column sink
Xsink col vbn vcas sink_fast_line vss column_sink
Xsink_wires col vbn vcas sink_fast_line vss column_sink_wires

* bias shared by 128 columns
Xbias ibn vbn vcas vbp vdd_bias vss column_bias
Xbias_wires ibn vbn vcas vbp vdd_bias vss column_bias_wires

* readout core
Xcore col shs_line shr_line cb_line colsel_n_line bus_s bus_r vss readout_core

* bus loads, one for each line of the column's own bus pair
Xload_s bus_s vbp colsel_n_line vdd vss bus_load
Xload_s_wires bus_s vbp colsel_n_line vdd vss bus_load_wires
Xload_r bus_r vbp colsel_n_line vdd vss bus_load
Xload_r_wires bus_r vbp colsel_n_line vdd vss bus_load_wires

* other 127 columns of the array, lumped on every shared line
Xarray vdd vss vbn vcas vbp
+ rst_line0 rst_line1 rst_line2 rst_line3 rst_line4 rst_line5 rst_line6 rst_line7 rst_line8 rst_line9 rst_line10 rst_line11 rst_line12 rst_line13 rst_line14 rst_line15
+ rd_line0 rd_line1 rd_line2 rd_line3 rd_line4 rd_line5 rd_line6 rd_line7 rd_line8 rd_line9 rd_line10 rd_line11 rd_line12 rd_line13 rd_line14 rd_line15
+ sel_line0 sel_line1 sel_line2 sel_line3 sel_line4 sel_line5 sel_line6 sel_line7 sel_line8 sel_line9 sel_line10 sel_line11 sel_line12 sel_line13 sel_line14 sel_line15
+ shs_line shr_line cb_line colsel_n_line sink_fast_line
+ array_pd0 array_pd1 array_pd2 array_pd3 array_pd4 array_pd5 array_pd6 array_pd7 array_pd8 array_pd9 array_pd10 array_pd11 array_pd12 array_pd13 array_pd14 array_pd15
+ array_col array_hold_s array_hold_r array_bus_s array_bus_r array_load
Xarray_wires vdd vss vbn vcas vbp
+ rst_line0 rst_line1 rst_line2 rst_line3 rst_line4 rst_line5 rst_line6 rst_line7 rst_line8 rst_line9 rst_line10 rst_line11 rst_line12 rst_line13 rst_line14 rst_line15
+ rd_line0 rd_line1 rd_line2 rd_line3 rd_line4 rd_line5 rd_line6 rd_line7 rd_line8 rd_line9 rd_line10 rd_line11 rd_line12 rd_line13 rd_line14 rd_line15
+ sel_line0 sel_line1 sel_line2 sel_line3 sel_line4 sel_line5 sel_line6 sel_line7 sel_line8 sel_line9 sel_line10 sel_line11 sel_line12 sel_line13 sel_line14 sel_line15
+ shs_line shr_line cb_line colsel_n_line sink_fast_line
+ array_pd0 array_pd1 array_pd2 array_pd3 array_pd4 array_pd5 array_pd6 array_pd7 array_pd8 array_pd9 array_pd10 array_pd11 array_pd12 array_pd13 array_pd14 array_pd15
+ array_col array_hold_s array_hold_r array_bus_s array_bus_r array_load_wires

* lines across the array and the bus wiring
Xcolumn_wires rst_line0 rst_line1 rst_line2 rst_line3 rst_line4 rst_line5 rst_line6 rst_line7 rst_line8 rst_line9 rst_line10 rst_line11 rst_line12 rst_line13 rst_line14 rst_line15 rd_line0 rd_line1 rd_line2 rd_line3 rd_line4 rd_line5 rd_line6 rd_line7 rd_line8 rd_line9 rd_line10 rd_line11 rd_line12 rd_line13 rd_line14 rd_line15 sel_line0 sel_line1 sel_line2 sel_line3 sel_line4 sel_line5 sel_line6 sel_line7 sel_line8 sel_line9 sel_line10 sel_line11 sel_line12 sel_line13 sel_line14 sel_line15 shs_line shr_line cb_line colsel_n_line sink_fast_line bus_s bus_r vss column_wires

* column control drivers
* Drive the lines shared by all 128 columns with buf_8.
Xdrive_shs shs vss vss vdd_logic vdd_logic shs_line sky130_fd_sc_hd__buf_8
Xdrive_shr shr vss vss vdd_logic vdd_logic shr_line sky130_fd_sc_hd__buf_8
Xdrive_cb cb vss vss vdd_logic vdd_logic cb_line sky130_fd_sc_hd__buf_8
Xdrive_colsel_n colsel_n vss vss vdd_logic vdd_logic colsel_n_line sky130_fd_sc_hd__buf_8
Xdrive_sink_fast sink_fast vss vss vdd_logic vdd_logic sink_fast_line sky130_fd_sc_hd__buf_8

.ends column
