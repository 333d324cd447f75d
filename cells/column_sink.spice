* Column current sink
.subckt column_sink col vbn vcas fast vss

* cascode W 14.6 runs at the current density of the vbn diode's cascode at 4.4 uA, so both see the same Vgs
XCASCODE col vcas tail vss sky130_fd_pr__nfet_01v8 W=14.6 L=0.5 nf=1 ad=4.234 as=4.234 pd=30.18 ps=30.18

* Draw each mirror unit at W 3.2 L 1, the W/L of a W 1.6 L 0.5 unit with four times its area, which
* halves its flicker noise at the same current and headroom. The vbn diode in column_bias copies this unit.
* low-power leg, one mirror unit at 0.4 uA
XSLOW tail vbn slow_source vss sky130_fd_pr__nfet_01v8 W=3.2 L=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* Degenerate both legs by 20 mV, which takes the sink's sampled noise from about 62 uV to 47 uV. The
* mirror keeps about 0.11 V across its drain, and the swing at ss_cold stays near 350 mV.
* Each leg's resistor is built from one 4.7 kOhm high poly unit, so the mirror ratio rests on unit counts.
* slow leg degeneration, ten units in series for 47 kOhm at 0.4 uA
XSLOWDEGEN1 slow_source slow_degen1 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN2 slow_degen1 slow_degen2 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN3 slow_degen2 slow_degen3 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN4 slow_degen3 slow_degen4 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN5 slow_degen4 slow_degen5 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN6 slow_degen5 slow_degen6 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN7 slow_degen6 slow_degen7 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN8 slow_degen7 slow_degen8 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN9 slow_degen8 slow_degen9 vss sky130_fd_pr__res_high_po w=0.35 l=4
XSLOWDEGEN10 slow_degen9 vss vss sky130_fd_pr__res_high_po w=0.35 l=4

* fast leg switch, short and wide so it drops about 1 mV at 4 uA
XSWITCH tail fast leg vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Size the fast leg for the slew of a full-scale signal sample: 4.4 uA moves the 2.1 pF hold and column
* by 0.57 V in 270 ns, which leaves half of the 550 ns shs phase to settle.
* fast leg, ten mirror units for 4.0 uA
XFAST leg vbn fast_source vss sky130_fd_pr__nfet_01v8 W=3.2 L=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=10

* fast leg degeneration, one unit for 4.7 kOhm at 4.0 uA
XFASTDEGEN fast_source vss vss sky130_fd_pr__res_high_po w=0.35 l=4

.ends column_sink
