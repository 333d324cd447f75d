* Row line driver
.subckt row_driver rst rd sel rst_line rd_line sel_line vdd_logic vss

* Drive each row line with buf_4, which carries the 128 pixels of the row and 2.56 mm of met1.
* rd must recover from the flush of 128 floating diffusions before rst falls.
Xdrive_rst rst vss vss vdd_logic vdd_logic rst_line sky130_fd_sc_hd__buf_4
Xdrive_rd rd vss vss vdd_logic vdd_logic rd_line sky130_fd_sc_hd__buf_4
Xdrive_sel sel vss vss vdd_logic vdd_logic sel_line sky130_fd_sc_hd__buf_4

.ends row_driver
