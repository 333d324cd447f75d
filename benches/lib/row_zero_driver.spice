* Row 0 driven and rows 1 to 15 parked
.include ../../cells/row_driver.spice

* Park the rows outside a window of row 0 on kit tie cells: rst and sel low, rd high.
* They stand in for row drivers that hold their rails, and save the solver 45 idle buffers.

* row 0 driver
Xrow_driver0 rst0 rd0 sel0 rst_line0 rd_line0 sel_line0 vdd_reset vdd_logic vss row_driver

* parked rows
Xpark_reset1 vss vss vdd_reset vdd_reset rd_line1 rst_line1 sky130_fd_sc_hd__conb_1
Xpark_select1 vss vss vdd_logic vdd_logic park_spare1 sel_line1 sky130_fd_sc_hd__conb_1
Xpark_reset2 vss vss vdd_reset vdd_reset rd_line2 rst_line2 sky130_fd_sc_hd__conb_1
Xpark_select2 vss vss vdd_logic vdd_logic park_spare2 sel_line2 sky130_fd_sc_hd__conb_1
Xpark_reset3 vss vss vdd_reset vdd_reset rd_line3 rst_line3 sky130_fd_sc_hd__conb_1
Xpark_select3 vss vss vdd_logic vdd_logic park_spare3 sel_line3 sky130_fd_sc_hd__conb_1
Xpark_reset4 vss vss vdd_reset vdd_reset rd_line4 rst_line4 sky130_fd_sc_hd__conb_1
Xpark_select4 vss vss vdd_logic vdd_logic park_spare4 sel_line4 sky130_fd_sc_hd__conb_1
Xpark_reset5 vss vss vdd_reset vdd_reset rd_line5 rst_line5 sky130_fd_sc_hd__conb_1
Xpark_select5 vss vss vdd_logic vdd_logic park_spare5 sel_line5 sky130_fd_sc_hd__conb_1
Xpark_reset6 vss vss vdd_reset vdd_reset rd_line6 rst_line6 sky130_fd_sc_hd__conb_1
Xpark_select6 vss vss vdd_logic vdd_logic park_spare6 sel_line6 sky130_fd_sc_hd__conb_1
Xpark_reset7 vss vss vdd_reset vdd_reset rd_line7 rst_line7 sky130_fd_sc_hd__conb_1
Xpark_select7 vss vss vdd_logic vdd_logic park_spare7 sel_line7 sky130_fd_sc_hd__conb_1
Xpark_reset8 vss vss vdd_reset vdd_reset rd_line8 rst_line8 sky130_fd_sc_hd__conb_1
Xpark_select8 vss vss vdd_logic vdd_logic park_spare8 sel_line8 sky130_fd_sc_hd__conb_1
Xpark_reset9 vss vss vdd_reset vdd_reset rd_line9 rst_line9 sky130_fd_sc_hd__conb_1
Xpark_select9 vss vss vdd_logic vdd_logic park_spare9 sel_line9 sky130_fd_sc_hd__conb_1
Xpark_reset10 vss vss vdd_reset vdd_reset rd_line10 rst_line10 sky130_fd_sc_hd__conb_1
Xpark_select10 vss vss vdd_logic vdd_logic park_spare10 sel_line10 sky130_fd_sc_hd__conb_1
Xpark_reset11 vss vss vdd_reset vdd_reset rd_line11 rst_line11 sky130_fd_sc_hd__conb_1
Xpark_select11 vss vss vdd_logic vdd_logic park_spare11 sel_line11 sky130_fd_sc_hd__conb_1
Xpark_reset12 vss vss vdd_reset vdd_reset rd_line12 rst_line12 sky130_fd_sc_hd__conb_1
Xpark_select12 vss vss vdd_logic vdd_logic park_spare12 sel_line12 sky130_fd_sc_hd__conb_1
Xpark_reset13 vss vss vdd_reset vdd_reset rd_line13 rst_line13 sky130_fd_sc_hd__conb_1
Xpark_select13 vss vss vdd_logic vdd_logic park_spare13 sel_line13 sky130_fd_sc_hd__conb_1
Xpark_reset14 vss vss vdd_reset vdd_reset rd_line14 rst_line14 sky130_fd_sc_hd__conb_1
Xpark_select14 vss vss vdd_logic vdd_logic park_spare14 sel_line14 sky130_fd_sc_hd__conb_1
Xpark_reset15 vss vss vdd_reset vdd_reset rd_line15 rst_line15 sky130_fd_sc_hd__conb_1
Xpark_select15 vss vss vdd_logic vdd_logic park_spare15 sel_line15 sky130_fd_sc_hd__conb_1
