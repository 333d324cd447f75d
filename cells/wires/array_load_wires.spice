* Lumped array wire loads
.subckt array_load_wires vdd vss vbn vcas vbp
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ shs shr cb colsel_n sink_fast
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col hold_s hold_r bus_s bus_r

* Load each lumped node with 127 times one column's wiring, from the block wire files.
* The row and control lines carry their whole length in the column's own line loads.

* floating diffusions, 0.5 fF each
CPD0 pd0 vss 63.5f
CPD1 pd1 vss 63.5f
CPD2 pd2 vss 63.5f
CPD3 pd3 vss 63.5f
CPD4 pd4 vss 63.5f
CPD5 pd5 vss 63.5f
CPD6 pd6 vss 63.5f
CPD7 pd7 vss 63.5f
CPD8 pd8 vss 63.5f
CPD9 pd9 vss 63.5f
CPD10 pd10 vss 63.5f
CPD11 pd11 vss 63.5f
CPD12 pd12 vss 63.5f
CPD13 pd13 vss 63.5f
CPD14 pd14 vss 63.5f
CPD15 pd15 vss 63.5f

* column lines, 256 fF each: 16 pixel segments, the run into the readout and the core's stubs
CCOL col vss 32.5p

* hold nets, 18 fF each with the crowbar and follower stubs
CHOLD_S hold_s vss 2.29p
CHOLD_R hold_r vss 2.29p

* bus lines, 0.5 pF of bus wiring each and 22 fF of stubs
CBUS_S bus_s vss 66.3p
CBUS_R bus_r vss 66.3p

* vbp stubs to two bus loads a column, 4 fF each
CVBP vbp vss 0.51p

.ends array_load_wires
