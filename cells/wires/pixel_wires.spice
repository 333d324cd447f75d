* Pixel wire loads
.subckt pixel_wires vdd pd rst rd sel col vss

* add floating diffusion wiring
CPD pd vss 0.5f

* add column segment, 10 um with its neighbours
CCOL col vss 2f

* add row line segments, 10 um each
CRST rst vss 1.5f
CRD rd vss 1.5f
CSEL sel vss 1.5f

.ends pixel_wires
