* Column array line loads
.subckt column_wires rst_line0 rst_line1 rst_line2 rst_line3 rst_line4 rst_line5 rst_line6 rst_line7 rst_line8 rst_line9 rst_line10 rst_line11 rst_line12 rst_line13 rst_line14 rst_line15 rd_line0 rd_line1 rd_line2 rd_line3 rd_line4 rd_line5 rd_line6 rd_line7 rd_line8 rd_line9 rd_line10 rd_line11 rd_line12 rd_line13 rd_line14 rd_line15 sel_line0 sel_line1 sel_line2 sel_line3 sel_line4 sel_line5 sel_line6 sel_line7 sel_line8 sel_line9 sel_line10 sel_line11 sel_line12 sel_line13 sel_line14 sel_line15 shs_line shr_line cb_line colsel_n_line fast_line bus_s bus_r vss

* Load each row line with the 127 other columns of a 128-column array.
* A row line crosses 2.56 mm of met1 at about 0.1 fF per um, plus one gate or junction per column.
* rst and sel add about 1 fF of gate a column, rd about 1 fF of drain junction.
Crst0 rst_line0 vss 380f
Crd0 rd_line0 vss 380f
Csel0 sel_line0 vss 380f
Crst1 rst_line1 vss 380f
Crd1 rd_line1 vss 380f
Csel1 sel_line1 vss 380f
Crst2 rst_line2 vss 380f
Crd2 rd_line2 vss 380f
Csel2 sel_line2 vss 380f
Crst3 rst_line3 vss 380f
Crd3 rd_line3 vss 380f
Csel3 sel_line3 vss 380f
Crst4 rst_line4 vss 380f
Crd4 rd_line4 vss 380f
Csel4 sel_line4 vss 380f
Crst5 rst_line5 vss 380f
Crd5 rd_line5 vss 380f
Csel5 sel_line5 vss 380f
Crst6 rst_line6 vss 380f
Crd6 rd_line6 vss 380f
Csel6 sel_line6 vss 380f
Crst7 rst_line7 vss 380f
Crd7 rd_line7 vss 380f
Csel7 sel_line7 vss 380f
Crst8 rst_line8 vss 380f
Crd8 rd_line8 vss 380f
Csel8 sel_line8 vss 380f
Crst9 rst_line9 vss 380f
Crd9 rd_line9 vss 380f
Csel9 sel_line9 vss 380f
Crst10 rst_line10 vss 380f
Crd10 rd_line10 vss 380f
Csel10 sel_line10 vss 380f
Crst11 rst_line11 vss 380f
Crd11 rd_line11 vss 380f
Csel11 sel_line11 vss 380f
Crst12 rst_line12 vss 380f
Crd12 rd_line12 vss 380f
Csel12 sel_line12 vss 380f
Crst13 rst_line13 vss 380f
Crd13 rd_line13 vss 380f
Csel13 sel_line13 vss 380f
Crst14 rst_line14 vss 380f
Crd14 rd_line14 vss 380f
Csel14 sel_line14 vss 380f
Crst15 rst_line15 vss 380f
Crd15 rd_line15 vss 380f
Csel15 sel_line15 vss 380f

* Load the shared column control lines with the other 127 columns.
* Each column adds its share of wire and the gates that it drives: about 10 fF on shs, shr and cb,
* 100 fF on colsel_n (two W 16 column switches) and 25 fF on fast.
Cshs shs_line vss 1.3p
Cshr shr_line vss 1.3p
Ccb cb_line vss 1.3p
Ccolsel colsel_n_line vss 12.7p
Cfast fast_line vss 3.2p

* bus wiring to the next stage, 0.5 pF a line
Cbus_s bus_s vss 0.5p
Cbus_r bus_r vss 0.5p

.ends column_wires
