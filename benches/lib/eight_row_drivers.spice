* Rows 0 to 7 driven and rows 8 to 15 parked
.include ../../cells/row_driver.spice

* Park the rows outside a window of rows 0 to 7 on kit tie cells: rst and sel low, rd high.
* They stand in for row drivers that hold their rails, and save the solver 24 idle buffers.

* row drivers
Xrow_driver0 rst0 rd0 sel0 rst_line0 rd_line0 sel_line0 vdd_reset vdd_logic vss row_driver
Xrow_driver1 rst1 rd1 sel1 rst_line1 rd_line1 sel_line1 vdd_reset vdd_logic vss row_driver
Xrow_driver2 rst2 rd2 sel2 rst_line2 rd_line2 sel_line2 vdd_reset vdd_logic vss row_driver
Xrow_driver3 rst3 rd3 sel3 rst_line3 rd_line3 sel_line3 vdd_reset vdd_logic vss row_driver
Xrow_driver4 rst4 rd4 sel4 rst_line4 rd_line4 sel_line4 vdd_reset vdd_logic vss row_driver
Xrow_driver5 rst5 rd5 sel5 rst_line5 rd_line5 sel_line5 vdd_reset vdd_logic vss row_driver
Xrow_driver6 rst6 rd6 sel6 rst_line6 rd_line6 sel_line6 vdd_reset vdd_logic vss row_driver
Xrow_driver7 rst7 rd7 sel7 rst_line7 rd_line7 sel_line7 vdd_reset vdd_logic vss row_driver

* parked rows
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
