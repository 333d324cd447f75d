* Column current sink
.subckt column_sink col vbn vcas fast vss

* cascode W 14.6 runs at the current density of the vbn diode's cascode at 4.4 uA, so both see the same Vgs
XCASCODE col vcas tail vss sky130_fd_pr__nfet_01v8 W=14.6 L=0.5 nf=1 ad=4.234 as=4.234 pd=30.18 ps=30.18

* low-power leg, one mirror unit at 0.4 uA
XSLOW tail vbn vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* fast leg switch, short and wide so it drops about 1 mV at 4 uA
XSWITCH tail fast leg vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Size the fast leg for the slew of a full-scale signal sample: 4.4 uA moves the 2.1 pF hold and column
* by 0.57 V in 270 ns, which leaves half of the 550 ns shs phase to settle.
* fast leg, ten mirror units for 4.0 uA
XFAST leg vbn vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=10

.ends column_sink
