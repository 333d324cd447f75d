* Crowbar switch
.subckt crowbar hold_s hold_r cb vss

* switch lvt W 1 L 0.35 equalizes the pair within a clock and injects little charge
XM1 hold_s cb hold_r vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends crowbar
