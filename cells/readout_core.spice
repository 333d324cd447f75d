* Crowbar readout core
.include sample_hold.spice
.include crowbar.spice
.include output_follower.spice

.subckt readout_core col shs shr cb colsel_n bus_s bus_r vss

* signal branch
Xsample_s col shs hold_s vss sample_hold

* reset branch
Xsample_r col shr hold_r vss sample_hold

* crowbar between the branches
Xcrowbar hold_s hold_r cb vss crowbar

* signal follower
Xfollower_s hold_s colsel_n bus_s source_s vss output_follower

* reset follower
Xfollower_r hold_r colsel_n bus_r source_r vss output_follower

* Tie the follower sources together between reads, so both start each read from the same level.
* Alone, each source idles where the last read left it, and the follower's gate, whose bulk is the source,
* lifts its hold node by a different amount at the next read start: 2.6 mV of lag after a bright row at tt.
* equalizer lvt W 0.42 L 0.5, open through the read
XEQUALIZE source_s colsel_n source_r vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends readout_core
