* Sample and hold branch
.subckt sample_hold col sh hold vss

* switch lvt W 2 L 0.35 settles 2 pF to 1 mV in 550 ns for a column up to 0.95 V at ss_cold
XM1 col sh hold vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold unit 1, 14 by 17.5 um gives 0.5 pF and leaves room in the 20 um core for the straps beside it
XC1 hold vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.5

* hold unit 2
XC2 hold vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.5

* hold unit 3
XC3 hold vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.5

* hold unit 4
XC4 hold vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.5

.ends sample_hold
