* Crowbar wire loads
.subckt crowbar_wires hold_s hold_r cb vss

* Estimate 0.1 fF per um for met1 and met2 routing with its neighbours.

* hold_s stub, 10 um
C1 hold_s vss 1f

* hold_r stub, 10 um
C2 hold_r vss 1f

* cb gate line across the 20 um core pitch
C3 cb vss 2f

.ends crowbar_wires
