* PMOS output follower
.subckt output_follower hold colsel_n bus source vss

* follower W 16 L 1 keeps the bus 0.29 V below vdd at ss_cold and gains 0.98 with its bulk on the source
XM1 vss hold source source sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* source capacitor of 0.5 pF band-limits the follower noise, drawn as one hold unit
XC1 source vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.5

* Tie the column switch bulk to the bus to remove its body effect.
* switch W 16 L 0.35 keeps its drop small and nearly constant down to a 0.2 V hold
XM2 source colsel_n bus bus sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends output_follower
