* Row line driver
.subckt row_driver rst rd sel rst_line rd_line sel_line vdd_reset vdd_logic vss

* Drive each row line with buf_4, which carries the 128 pixels of the row and 2.56 mm of met1.
* rd must recover from the flush of 128 floating diffusions before rst falls.

* Run rst and rd from the reset supply. The reset level follows their high level at about 0.8 V/V,
* so the logic supply, which switches every clock, must not reach it.
Xdrive_rst rst vss vss vdd_reset vdd_reset rst_line sky130_fd_sc_hd__buf_4
Xdrive_rd rd vss vss vdd_reset vdd_reset rd_line sky130_fd_sc_hd__buf_4

* select line
Xdrive_sel sel vss vss vdd_logic vdd_logic sel_line sky130_fd_sc_hd__buf_4

.ends row_driver
