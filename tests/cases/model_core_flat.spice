* Flat readout core, as Magic extracts it, for the model bench tests
.subckt readout_core col shs shr cb colsel_n bus_s bus_r vss
X0 hold_s vss sky130_fd_pr__cap_mim_m3_1 l=17.5 w=14
X1 vss hold_s sky130_fd_pr__cap_mim_m3_1 l=17.5 w=14
X2 hold_r vss sky130_fd_pr__cap_mim_m3_1 l=17.5 w=14
X3 hold_r vss sky130_fd_pr__cap_mim_m3_1 l=17.5 w=14
X4 source_s vss sky130_fd_pr__cap_mim_m3_1 l=17.5 w=14
X5 hold_s shs col vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
Cw0 hold_s vss 20f
Cw1 hold_s hold_r 1e-14
Cw2 hold_r vss 4e-14
.ends
