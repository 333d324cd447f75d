* Column sink wire loads
.subckt column_sink_wires col vbn vcas fast vss

* add column line with its run into the readout
CCOL col vss 200f

* add fast line segment, one 20 um column pitch
CFAST fast vss 2f

.ends column_sink_wires
