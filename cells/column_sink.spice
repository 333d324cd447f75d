* Column current sink
.subckt column_sink col vbn vcas fast vss

* cascode W/L 16 stays saturated down to col = 0.19 V at 2.5 uA and every corner
XCASCODE col vcas tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* low-power leg, one mirror unit at 0.4 uA
XSLOW tail vbn vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* fast leg switch, short and wide so it drops under 1 mV
XSWITCH tail fast leg vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast leg, five mirror units for 2.0 uA
XFAST leg vbn vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=5

.ends column_sink
