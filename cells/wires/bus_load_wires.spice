* Bus load wire loads
.subckt bus_load_wires bus vbp fast vdd vss

* Estimate 0.1 fF per um for met1 and met2 routing with its neighbours.
* The 0.5 pF bus line itself is placed by the column top level.

* bus stub to twenty unit drains, 50 um
C1 bus vss 5f

* vbp stub to twenty unit gates, 50 um
C2 vbp vss 5f

* fast stub to the inverter, 10 um
C3 fast vss 1f

.ends bus_load_wires
