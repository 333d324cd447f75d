* Hierarchical readout core for the model bench tests
.subckt sample_hold col sh hold vss
XM1 col sh hold vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 hold vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.5
XC2 hold vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.5
.ends sample_hold

.subckt readout_core col shs shr cb colsel_n bus_s bus_r vss
Xsample_s col shs hold_s vss sample_hold
Xsample_r col shr hold_r vss sample_hold
.ends readout_core
