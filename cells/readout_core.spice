* Crowbar readout core
.include sample_hold.spice
.include crowbar.spice
.include output_follower.spice
.include wires/sample_hold_wires.spice
.include wires/crowbar_wires.spice
.include wires/output_follower_wires.spice

.subckt readout_core col shs shr cb colsel_n bus_s bus_r vdd vss

* signal branch
Xsample_s col shs hold_s vss sample_hold
Xsample_s_wires col shs hold_s vss sample_hold_wires

* reset branch
Xsample_r col shr hold_r vss sample_hold
Xsample_r_wires col shr hold_r vss sample_hold_wires

* crowbar between the branches
Xcrowbar hold_s hold_r cb vss crowbar
Xcrowbar_wires hold_s hold_r cb vss crowbar_wires

* signal follower
Xfollower_s hold_s colsel_n bus_s vdd vss output_follower
Xfollower_s_wires hold_s colsel_n bus_s vdd vss output_follower_wires

* reset follower
Xfollower_r hold_r colsel_n bus_r vdd vss output_follower
Xfollower_r_wires hold_r colsel_n bus_r vdd vss output_follower_wires

.ends readout_core
