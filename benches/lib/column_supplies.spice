* Column and its supplies
.include ../../cells/column.spice

* Set the bias reference
.param reference_current=1u

* Feed the column, the shared bias, the row reset lines and the logic from separate sources, so each
* current can be read and each supply stepped alone
.param step_size=0
.param analog_step_time=1
.param bias_step_time=1
.param reset_step_time=1
.param logic_step_time=1
Vdd vdd 0 pwl(0 {vdd} {analog_step_time} {vdd} {analog_step_time+10n} {vdd+step_size})
Vbias vdd_bias 0 pwl(0 {vdd} {bias_step_time} {vdd} {bias_step_time+10n} {vdd+step_size})
Vreset_supply vdd_reset 0 pwl(0 {vdd} {reset_step_time} {vdd} {reset_step_time+10n} {vdd+step_size})
Vlogic vdd_logic 0 pwl(0 {vdd} {logic_step_time} {vdd} {logic_step_time+10n} {vdd+step_size})

* Take the bias reference from a current source with 1 GOhm of output resistance
Ireference vdd_bias ibn {reference_current}
Rreference vdd_bias ibn 1g

* Place a kit photodiode of 3.2 um by 3.2 um on every floating diffusion
Xphotodiode0 vss pd0 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode1 vss pd1 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode2 vss pd2 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode3 vss pd3 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode4 vss pd4 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode5 vss pd5 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode6 vss pd6 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode7 vss pd7 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode8 vss pd8 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode9 vss pd9 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode10 vss pd10 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode11 vss pd11 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode12 vss pd12 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode13 vss pd13 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode14 vss pd14 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8
Xphotodiode15 vss pd15 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8

* Tie the column ground to the bench ground
Vground vss 0 0

* column
Xcolumn vdd vdd_bias vdd_logic vss ibn
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ rst_line0 rst_line1 rst_line2 rst_line3 rst_line4 rst_line5 rst_line6 rst_line7 rst_line8 rst_line9 rst_line10 rst_line11 rst_line12 rst_line13 rst_line14 rst_line15
+ rd_line0 rd_line1 rd_line2 rd_line3 rd_line4 rd_line5 rd_line6 rd_line7 rd_line8 rd_line9 rd_line10 rd_line11 rd_line12 rd_line13 rd_line14 rd_line15
+ sel_line0 sel_line1 sel_line2 sel_line3 sel_line4 sel_line5 sel_line6 sel_line7 sel_line8 sel_line9 sel_line10 sel_line11 sel_line12 sel_line13 sel_line14 sel_line15
+ shs shr cb colsel_n sink_fast bus_s bus_r column

* Load each bus line with the next stage's 0.2 pF input
Xnext_s bus_s vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
Xnext_r bus_r vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

