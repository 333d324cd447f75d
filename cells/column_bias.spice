* Column bias reference
.subckt column_bias ibn vbn vcas vbp vdd vss

* input diode, two W=2 L=2 units at 0.5 uA for the 1 uA bench current
XINPUT ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* copy of the input current, the same two units
XCOPY pgate ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* PMOS diode, two W=2 L=4 units at 0.5 uA
XPDIODE pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* Feed the vbn diode from a 4 uA copy rather than from ibn, so the line shared by 128 sinks recovers in tens of ns.
* vbn source, eight units for 4 uA
XPVBN vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* vbn cascode W=13.3 at the current density of the sink cascode in fast mode
XVBNCAS vbn vcas vbntail vss sky130_fd_pr__nfet_01v8 W=13.3 L=0.5 nf=1 ad=3.857 as=3.857 pd=27.18 ps=27.18

* vbn diode, ten sink mirror units, its drain held at the sink tail voltage by the cascode
XVBN vbntail vbn vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=10

* vcas source, eight units for 4 uA, so vcas recovers when every column line drops at once
XPVCAS vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* vcas diode, four W=0.5 L=2 units, which leave about 0.13 V across the sink mirror
XVCAS vcas vcas vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4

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
