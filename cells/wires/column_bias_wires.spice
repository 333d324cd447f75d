* Column bias wire loads
.subckt column_bias_wires ibn vbn vcas vbp vdd vss

* add bias lines across 128 columns, 2.56 mm each
CVBN vbn vss 300f
CVCAS vcas vss 300f
CVBP vbp vss 300f

* add reference input from its pad
CIBN ibn vss 50f

.ends column_bias_wires
