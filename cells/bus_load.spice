* Bus load current source
.subckt bus_load bus vbp colsel_n vdd vss

* Cut the load at its source with a standard-threshold switch, so it conducts only while its column is read.
* An open lvt column switch leaks 0.72 uA at ff_hot, and a load left on between reads would feed it.
* cut switch W 2 L 0.15 drops a few mV at 8 uA, copied in the vbp diode
XCUT load_source colsel_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Draw 8 uA in both modes, which gives the follower about 97 uS at ss_cold and settles A1 against the bus capacitor.
* Keep the units short, because the read start takes their gate charge from the shared vbp line.
* load unit 1 of 4, W 0.5 L 1 at 2 uA, narrow and at a high overdrive so its gm stays under half the follower's
XU1 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 2 of 4
XU2 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 3 of 4
XU3 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load unit 4 of 4
XU4 bus vbp load_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Band-limit the column switch and follower noise on the bus side, where it meets the whole bus capacitance.
* bus capacitor of 0.5 pF, one hold unit
XBAND bus vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.5

* Balance the gate charge that the units draw from vbp when the cut switch closes. The balance units have
* drain and source on colsel_n, so they lose their channel as the load units gain two thirds of theirs.
* The load units' channel between reads follows the idle bus level, which differs between the modes, so
* the balance is set midway and the rest recovers through the vbp diode by the A2 strobe.
* balance unit 1 of 3
XC1 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* balance unit 2 of 3
XC2 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* balance unit 3 of 3, L 0.35, which centres the fast and low-power kicks on vbp at tt
XC3 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bus_load
