* Output follower wire loads
.subckt output_follower_wires hold colsel_n bus source vdd vss

* Estimate 0.1 fF per um for met1 and met2 routing with its neighbours.
* The follower source node's few femtofarads of wiring are lost in the 0.5 pF source capacitor.

* hold stub to the follower gate, 20 um
C1 hold vss 2f

* colsel_n gate line across the 20 um core pitch
C2 colsel_n vss 2f

* bus segment from the column switch to the core edge, 100 um
C3 bus vss 10f

.ends output_follower_wires
