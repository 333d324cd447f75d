* Bias start-up from power-up
.include ../cells/column.spice
.include ../cells/row_driver.spice

* Ramp every supply and the bias reference from zero together
.param ramp_start=1u
.param ramp_time=1u
.param reference_current=1u
Vdd vdd 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
Vbias vdd_bias 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
Vreset_supply vdd_reset 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
Vlogic vdd_logic 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
Ireference vdd_bias ibn pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {reference_current})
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

* Hold the column idle as the sequencer leaves it in reset: every switch open, the column deselected
* and the sink's fast leg off. The drivers' inputs follow their supplies up.
Rshs shs vss 100
Rshr shr vss 100
Rcb cb vss 100
Rsink_fast sink_fast vss 100
Rcolsel colsel_n vdd_logic 100

* Park every row on kit tie cells, which hold rst and sel low and rd high as their supplies rise
Xpark_reset0 vss vss vdd_reset vdd_reset rd_line0 rst_line0 sky130_fd_sc_hd__conb_1
Xpark_select0 vss vss vdd_logic vdd_logic park_spare0 sel_line0 sky130_fd_sc_hd__conb_1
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

* Keep the bias supply and the two filtered sink bias lines
.save v(vdd_bias) v(xcolumn.vbn) v(xcolumn.vcas)

* Run long enough that both lines lie flat over the last 20 us, which the measurement checks
.csparam stop_time=100u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n $&stop_time 0 100n
let vbn = v(xcolumn.vbn)
let vcas = v(xcolumn.vcas)
linearize
wrdata waves.txt v(vdd_bias) vbn vcas
.endc
.end
