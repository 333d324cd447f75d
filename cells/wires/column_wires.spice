* Column array line loads
.subckt column_wires rst_line0 rst_line1 rst_line2 rst_line3 rst_line4 rst_line5 rst_line6 rst_line7 rst_line8 rst_line9 rst_line10 rst_line11 rst_line12 rst_line13 rst_line14 rst_line15 rd_line0 rd_line1 rd_line2 rd_line3 rd_line4 rd_line5 rd_line6 rd_line7 rd_line8 rd_line9 rd_line10 rd_line11 rd_line12 rd_line13 rd_line14 rd_line15 sel_line0 sel_line1 sel_line2 sel_line3 sel_line4 sel_line5 sel_line6 sel_line7 sel_line8 sel_line9 sel_line10 sel_line11 sel_line12 sel_line13 sel_line14 sel_line15 shs_line shr_line cb_line colsel_n_line sink_fast_line bus_s bus_r vss

* Load each row line with 2.56 mm of met1 at 0.2 fF per um, wire only.
* The gates and junctions of the 127 other columns are devices in array_load.
Crst0 rst_line0 vss 510f
Crd0 rd_line0 vss 510f
Csel0 sel_line0 vss 510f
Crst1 rst_line1 vss 510f
Crd1 rd_line1 vss 510f
Csel1 sel_line1 vss 510f
Crst2 rst_line2 vss 510f
Crd2 rd_line2 vss 510f
Csel2 sel_line2 vss 510f
Crst3 rst_line3 vss 510f
Crd3 rd_line3 vss 510f
Csel3 sel_line3 vss 510f
Crst4 rst_line4 vss 510f
Crd4 rd_line4 vss 510f
Csel4 sel_line4 vss 510f
Crst5 rst_line5 vss 510f
Crd5 rd_line5 vss 510f
Csel5 sel_line5 vss 510f
Crst6 rst_line6 vss 510f
Crd6 rd_line6 vss 510f
Csel6 sel_line6 vss 510f
Crst7 rst_line7 vss 510f
Crd7 rd_line7 vss 510f
Csel7 sel_line7 vss 510f
Crst8 rst_line8 vss 510f
Crd8 rd_line8 vss 510f
Csel8 sel_line8 vss 510f
Crst9 rst_line9 vss 510f
Crd9 rd_line9 vss 510f
Csel9 sel_line9 vss 510f
Crst10 rst_line10 vss 510f
Crd10 rd_line10 vss 510f
Csel10 sel_line10 vss 510f
Crst11 rst_line11 vss 510f
Crd11 rd_line11 vss 510f
Csel11 sel_line11 vss 510f
Crst12 rst_line12 vss 510f
Crd12 rd_line12 vss 510f
Csel12 sel_line12 vss 510f
Crst13 rst_line13 vss 510f
Crd13 rd_line13 vss 510f
Csel13 sel_line13 vss 510f
Crst14 rst_line14 vss 510f
Crd14 rd_line14 vss 510f
Csel14 sel_line14 vss 510f
Crst15 rst_line15 vss 510f
Crd15 rd_line15 vss 510f
Csel15 sel_line15 vss 510f

* Load each column control line with its 2.56 mm run, wire only.
Cshs shs_line vss 510f
Cshr shr_line vss 510f
Ccb cb_line vss 510f
Ccolsel colsel_n_line vss 510f
Csink_fast sink_fast_line vss 510f

* bus wiring to the next stage, 0.5 pF a line
Cbus_s bus_s vss 0.5p
Cbus_r bus_r vss 0.5p

.ends column_wires
