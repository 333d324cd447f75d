* Sample and hold wire loads
.subckt sample_hold_wires col sh hold vss

* Estimate 0.1 fF per um for met2 and met3 routing with its neighbours.

* col stub to the switch, 20 um
C1 col vss 2f

* sh gate line across the 20 um core pitch
C2 sh vss 2f

* hold net through four interleaved units of the 140 um cap column
C3 hold vss 15f

.ends sample_hold_wires
