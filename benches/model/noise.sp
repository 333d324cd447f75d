* Readout noise of the blocks for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_LEVELS
.include ../../cells/wires/pixel_wires.spice
.include ../../cells/wires/column_sink_wires.spice
.include ../../cells/wires/column_bias_wires.spice
.include ../../cells/wires/bus_load_wires.spice
.include ../../cells/array_load.spice
.include ../../cells/wires/array_load_wires.spice

* Feed the analog blocks, the bias and the logic from separate sources
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vground vss 0 0

* Take the bias reference from a current source with 1 GOhm of output resistance
Ireference vdd_bias ibn 1u
Rreference vdd_bias ibn 1g

* Hold the floating diffusion at the reset level through 1 TOhm made noiseless. Its pole lies far below
* the band, so the floating diffusion floats in band as a released one does, and its gate follows the column
* through the follower's own capacitances, as in the noise bench.
Vfd fd_source 0 {reset_level}
Rfd fd_source pd 1e12 noisy=0
Xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8

* selected pixel on the column line
Vsel sel_line 0 {vdd}
Xpixel vdd pd vss vdd sel_line col vss pixel
Xpixel_wires vdd pd vss vdd sel_line col vss pixel_wires

* column sink with its fast leg on
Vsink_fast sink_fast_line 0 {vdd}
Xsink col vbn vcas sink_fast_line vss column_sink
Xsink_wires col vbn vcas sink_fast_line vss column_sink_wires

* bias for the sink and the bus loads
Xbias ibn vbn vcas vbp vdd_bias vss column_bias
Xbias_wires ibn vbn vcas vbp vdd_bias vss column_bias_wires

* Set the column switches as in the signal sample
Vshs shs_line 0 {vdd}
Vshr shr_line 0 0
Vcb cb_line 0 0
Vcolsel_n colsel_n_line 0 {vdd}

* readout core, bus loads and bus line loads of 0.7 pF
Xcore col shs_line shr_line cb_line colsel_n_line bus_s bus_r vss readout_core
Xload_s bus_s vbp colsel_n_line vdd vss bus_load
Xload_s_wires bus_s vbp colsel_n_line vdd vss bus_load_wires
Xload_r bus_r vbp colsel_n_line vdd vss bus_load
Xload_r_wires bus_r vbp colsel_n_line vdd vss bus_load_wires
Xbus_line_s bus_s vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
Xbus_line_r bus_r vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* other 127 columns lumped on the shared lines, every row idle but the selected one, so that the bias lines
* carry the gates and the wiring of the whole array
Xarray vdd vss vbn vcas vbp
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sel_line vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ shs_line shr_line cb_line colsel_n_line sink_fast_line
+ array_pd0 array_pd1 array_pd2 array_pd3 array_pd4 array_pd5 array_pd6 array_pd7 array_pd8 array_pd9 array_pd10 array_pd11 array_pd12 array_pd13 array_pd14 array_pd15
+ array_col array_hold_s array_hold_r array_bus_s array_bus_r array_load
Xarray_wires vdd vss vbn vcas vbp
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sel_line vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ shs_line shr_line cb_line colsel_n_line sink_fast_line
+ array_pd0 array_pd1 array_pd2 array_pd3 array_pd4 array_pd5 array_pd6 array_pd7 array_pd8 array_pd9 array_pd10 array_pd11 array_pd12 array_pd13 array_pd14 array_pd15
+ array_col array_hold_s array_hold_r array_bus_s array_bus_r array_load_wires

* Give .noise an input to refer to, apart from the circuit
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input 0 1k

* Use the sparse solver, since KLU breaks .noise
.option sparse

* Pass the supply to the control script
.csparam supply={vdd}

.control
set num_threads=1
set noprintscale

* Sample the column onto hold_s and keep each device's share
noise v(xcore.hold_s) vnoise_input dec 20 100k 100g 1
setplot noise2
print all > sample_noise.txt

* Read both holds through the followers, with the holds at the column's level, and keep each device's share
alter vshr dc=$&supply
alter vcolsel_n dc=0
noise v(bus_r, bus_s) vnoise_input dec 20 100k 100g 1
setplot noise4
print all > read_noise.txt

* Print the hold units and the hold wiring that the model counts
print $MODEL_HOLD_UNITS
.endc
.end
