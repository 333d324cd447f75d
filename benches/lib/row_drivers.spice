* Row drivers of the whole column
.include ../../cells/row_driver.spice

* row drivers
Xrow_driver0 rst0 rd0 sel0 rst_line0 rd_line0 sel_line0 vdd_reset vdd_logic vss row_driver
Xrow_driver1 rst1 rd1 sel1 rst_line1 rd_line1 sel_line1 vdd_reset vdd_logic vss row_driver
Xrow_driver2 rst2 rd2 sel2 rst_line2 rd_line2 sel_line2 vdd_reset vdd_logic vss row_driver
Xrow_driver3 rst3 rd3 sel3 rst_line3 rd_line3 sel_line3 vdd_reset vdd_logic vss row_driver
Xrow_driver4 rst4 rd4 sel4 rst_line4 rd_line4 sel_line4 vdd_reset vdd_logic vss row_driver
Xrow_driver5 rst5 rd5 sel5 rst_line5 rd_line5 sel_line5 vdd_reset vdd_logic vss row_driver
Xrow_driver6 rst6 rd6 sel6 rst_line6 rd_line6 sel_line6 vdd_reset vdd_logic vss row_driver
Xrow_driver7 rst7 rd7 sel7 rst_line7 rd_line7 sel_line7 vdd_reset vdd_logic vss row_driver
Xrow_driver8 rst8 rd8 sel8 rst_line8 rd_line8 sel_line8 vdd_reset vdd_logic vss row_driver
Xrow_driver9 rst9 rd9 sel9 rst_line9 rd_line9 sel_line9 vdd_reset vdd_logic vss row_driver
Xrow_driver10 rst10 rd10 sel10 rst_line10 rd_line10 sel_line10 vdd_reset vdd_logic vss row_driver
Xrow_driver11 rst11 rd11 sel11 rst_line11 rd_line11 sel_line11 vdd_reset vdd_logic vss row_driver
Xrow_driver12 rst12 rd12 sel12 rst_line12 rd_line12 sel_line12 vdd_reset vdd_logic vss row_driver
Xrow_driver13 rst13 rd13 sel13 rst_line13 rd_line13 sel_line13 vdd_reset vdd_logic vss row_driver
Xrow_driver14 rst14 rd14 sel14 rst_line14 rd_line14 sel_line14 vdd_reset vdd_logic vss row_driver
Xrow_driver15 rst15 rd15 sel15 rst_line15 rd_line15 sel_line15 vdd_reset vdd_logic vss row_driver
