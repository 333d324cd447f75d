* Column bias reference
.subckt column_bias ibn vbn vcas vbp vdd vss

* input diode, two W=2 L=2 units at 0.5 uA for the 1 uA bench current
XINPUT ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* copy of the input current, the same two units
XCOPY pgate ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* PMOS diode, two W=2 L=4 units at 0.5 uA
XPDIODE pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* Feed the vbn diode from a 4 uA copy, the fast leg's own current, so the diode and the leg run at one density.
* vbn source, eight units for 4 uA
XPVBN vbn_diode pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* vbn cascode W=13.3 at the current density of the sink cascode in fast mode
XVBNCAS vbn_diode vcas vbntail vss sky130_fd_pr__nfet_01v8 W=13.3 L=0.5 nf=1 ad=3.857 as=3.857 pd=27.18 ps=27.18

* Copy the sink's fast leg exactly in the vbn diode, unit for unit and with its degeneration, so the legs
* mirror 4.0 uA and 0.4 uA with their drains held at the diode's own tail voltage by the cascodes.
* vbn diode, ten W 3.2 L 1 sink mirror units
XVBN vbntail vbn_diode vbn_source vss sky130_fd_pr__nfet_01v8 W=3.2 L=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=10

* vbn diode degeneration, one 4.7 kOhm unit like the fast leg's
XVBNDEGEN vbn_source vss vss sky130_fd_pr__res_high_po w=0.35 l=4

* Low-pass vbn near 30 kHz, so the noise of the reference and of every diode above lies below the corner
* of the double sampling and reaches a row as a level that both samples share. The gates of the 128 sinks,
* about 21 pF, hang on the filtered side and add to its capacitor, for a time constant of about 5 us.
* vbn filter resistor, high poly W 0.35 L 90 for 85 kOhm
XVBNFILTER vbn_diode vbn vss sky130_fd_pr__res_high_po w=0.35 l=90

* vbn filter capacitor, sixteen 30 um squares of about 1.8 pF each
XVBNHOLD vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* vcas source, eight units for 4 uA
XPVCAS vcas_diode pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* vcas diode, four W=0.5 L=2 units, which leave about 0.13 V across the sink mirror and its degeneration
XVCAS vcas_diode vcas_diode vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4

* Low-pass vcas like vbn. With the 128 cascode gates its time constant is about 4 us, and its 29 pF
* also holds the line when every column line drops at once.
* vcas filter resistor, high poly W 0.35 L 90 for 85 kOhm
XVCASFILTER vcas_diode vcas vss sky130_fd_pr__res_high_po w=0.35 l=90

* vcas filter capacitor, sixteen 30 um squares of about 1.8 pF each
XVCASHOLD vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* Feed the vbp diode from forty input units, 20 uA, so the line shared by 256 bus loads recovers within a read.
* bus load feed, forty input units
XLOADSINK vbp ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40

* Copy a load's cut switch, always on, so the diode sees the same source drop as a load.
* replica W 5, a load's W 2 scaled by the diode's 20 uA against a load's 8 uA
XLOADREPLICA diode_source vss vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bus load diode, ten of the W 0.5 L 1 load units at 2 uA each
XLOADDIODE vbp vbp diode_source vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10

* Hold vbp to vdd with MIM. More of it makes the kick of 256 loads switching at once smaller but slower to
* recover, and four squares bring vbp back within 0.4 mV by the A2 strobe where sixteen left 0.9 mV at tt.
* decoupling, four 30 um squares of about 1.8 pF each
XLOADDECOUPLING vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

.ends column_bias
