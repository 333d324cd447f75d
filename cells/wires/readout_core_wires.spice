* Readout core wire loads
.subckt readout_core_wires col shs shr cb colsel_n bus_s bus_r vdd vss

* Estimate 0.1 fF per um for met2 and met3 routing with its neighbours.
* The children's own wire loads cover the routing inside each child.

* col from the core edge to both sampling switches, 200 um
C1 col vss 20f

* shs share of the row-wide line, one 20 um pitch
C2 shs vss 2f

* shr share of the row-wide line
C3 shr vss 2f

* cb share of the row-wide line
C4 cb vss 2f

* colsel_n share of the row-wide line, feeding both followers
C5 colsel_n vss 3f

* bus_s from the follower to the core edge, 100 um
C6 bus_s vss 10f

* bus_r from the follower to the core edge
C7 bus_r vss 10f

.ends readout_core_wires
