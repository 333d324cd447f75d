* Bus load wire loads
.subckt bus_load_wires bus vbp colsel_n vdd vss

* Estimate 0.1 fF per um for met1 and met2 routing with its neighbours.
* The 0.5 pF bus line itself is placed by the column top level.

* bus stub to six unit drains, 20 um
C1 bus vss 2f

* vbp stub to six unit gates, 20 um
C2 vbp vss 2f

* colsel_n stub to the cut switch, 10 um
C4 colsel_n vss 1f

.ends bus_load_wires
