* 3T pixel
.subckt pixel vdd pd rst rd sel col vss

* reset W=0.42 L=1 stays strong while the column recharges, so less column history reaches the reset level
XRESET rd rst pd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower W/L 10 keeps the dark column above 0.5 V at ss_cold
XFOLLOWER vdd pd source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* select W=1 drops a few mV at 2.5 uA and adds little junction to the column
XSELECT source sel col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pixel
