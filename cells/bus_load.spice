* Bus load current source
.subckt bus_load bus vbp colsel_n vdd vss

* Cut the load at its source with a standard-threshold switch, so it conducts only while its column is read.
* An open lvt column switch leaks 0.72 uA at ff_hot, and a load left on between reads would feed it.
* cut switch W 2 L 0.15 drops a few mV at 5 uA, copied in the vbp diode
XCUT load_source colsel_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Draw 5 uA in both modes. The read runs at the full clock in both, so the bus must slew and settle in the same time.
* load unit 1 of 10, W 0.5 L 4 at 0.5 uA, long and narrow so its gm stays a third of the follower's
XU1 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 2 of 10
XU2 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 3 of 10
XU3 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 4 of 10
XU4 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 5 of 10
XU5 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 6 of 10
XU6 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 7 of 10
XU7 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 8 of 10
XU8 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 9 of 10
XU9 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 10 of 10
XU10 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Balance the gate charge that the units draw from vbp when the cut switch closes. The balance units have
* drain and source on colsel_n, so they lose their channel as the load units gain two thirds of theirs.
* balance unit 1 of 7
XC1 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* balance unit 2 of 7
XC2 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* balance unit 3 of 7
XC3 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* balance unit 4 of 7
XC4 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* balance unit 5 of 7
XC5 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* balance unit 6 of 7
XC6 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* balance unit 7 of 7, L 1.2, which brings vbp back within 1 mV by A2 at tt and ff_hot
XC7 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bus_load
