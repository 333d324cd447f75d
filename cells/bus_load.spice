* Bus load current source
.subckt bus_load bus vbp fast vdd vss

* Repeat the W 2 L 4 unit of the vbp diode so that each copy carries exactly 0.5 uA.
* Copies on a subcircuit multiplier could be dropped, so every unit is its own instance.

* base unit 1 of 4, 0.5 uA in both modes
XB1 bus vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* base unit 2 of 4
XB2 bus vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* base unit 3 of 4
XB3 bus vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* base unit 4 of 4
XB4 bus vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 1 of 16, 0.5 uA while fast is high
XF1 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 2 of 16
XF2 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 3 of 16
XF3 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 4 of 16
XF4 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 5 of 16
XF5 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 6 of 16
XF6 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 7 of 16
XF7 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 8 of 16
XF8 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 9 of 16
XF9 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 10 of 16
XF10 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 11 of 16
XF11 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 12 of 16
XF12 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 13 of 16
XF13 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 14 of 16
XF14 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 15 of 16
XF15 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast unit 16 of 16
XF16 fast_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Use a standard-threshold switch, because an lvt one leaks 0.25 uA into the bus at ff_hot when open.
* leg switch W 4 L 0.5 costs no compliance at 8 uA
XS1 bus fast_inverted fast_leg vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inverter pull-up, minimum size for a static gate
XI1 fast_inverted fast vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* inverter pull-down, minimum size for a static gate
XI2 fast_inverted fast vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bus_load
