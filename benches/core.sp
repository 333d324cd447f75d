* Readout core offset at zero signal
.include ../cells/pixel.spice
.include ../cells/column_sink.spice
.include ../cells/column_bias.spice
.include ../cells/bus_load.spice

* Set the fast row of the sequencer, 39 clocks of 50 ns
.param clock_period=50n
.param row_clocks=39
.param first_row=100n

* Move each control 1 ns after its clock edge with a 1 ns ramp, as the co-simulated sequencer's delay and
* output bridge do. A row's steps count from the clock edge that raises its shs.
.func edge(row, step) {first_row + (row*row_clocks + step)*clock_period + 1n}

* Read four rows and measure the last. The first reads start from hold and follower source nodes at their
* operating point. The first read is off by up to 1.9 mV and the second by up to 70 uV, while the third lies
* within 1 uV of the fourth.
.param last_a2={edge(3, 37)}

* Feed the analog blocks, the bias and the logic from separate sources
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* Tie the core ground to the bench ground
Vground vss 0 0

* Take the bias reference from a current source with 1 GOhm of output resistance
Ireference vdd_bias ibn 1u
Rreference vdd_bias ibn 1g

* Feed the column from a pixel that stays in reset, selected over the sample phases of each row as the
* sequencer selects a row, so both branches sample one steady level and the column falls during the read.
* A released floating diffusion drifts by about 0.2 mV/us with dark current at ff_hot, and a soft reset held on
* from the supply creeps up for the whole run. The reset drain sits 0.6 V below the supply instead, where the
* reset switch still conducts about 0.5 uS at ss_cold and brings the floating diffusion back within a clock
* after each kick of the select switch and the samples. With 0.5 V it conducted so little at ss_cold that the
* select switch's kick alone moved the residual by about 4.5 mV.
* The column then sits about 110 mV below the dark column level at tt and 30 mV below it at ss_cold. That is a
* dim signal level, where the sample switches carry a little more channel charge than at the dark level.
Vreset_drain reset_drain 0 {vdd-0.6}
Xpixel vdd pd vdd reset_drain sel_line col vss pixel

* photodiode, a kit junction of 3.2 um by 3.2 um
Xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8

* column sink with its fast leg on, as in fast mode
Xsink col vbn vcas vdd_logic vss column_sink

* column line, 0.23 pF for its 200 fF run and sixteen 2 fF pixel segments
Xcolumn_line col vss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6

* bias for the sink and the bus loads
Xbias ibn vbn vcas vbp vdd_bias vss column_bias

* readout core
Xcore col shs_line shr_line cb_line colsel_n_line bus_s bus_r vss readout_core

* bus loads, one for each line of the bus pair
Xload_s bus_s vbp colsel_n_line vdd vss bus_load
Xload_r bus_r vbp colsel_n_line vdd vss bus_load

* bus line loads, 0.7 pF each for 0.5 pF of wiring and the next stage's 0.2 pF
Xbus_line_s bus_s vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
Xbus_line_r bus_r vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* Drive shs over steps 0 to 11 of each row
Vshs shs_source 0 pwl(0 0
+ {edge(0, 0)} 0 {edge(0, 0)+1n} {vdd} {edge(0, 11)} {vdd} {edge(0, 11)+1n} 0
+ {edge(1, 0)} 0 {edge(1, 0)+1n} {vdd} {edge(1, 11)} {vdd} {edge(1, 11)+1n} 0
+ {edge(2, 0)} 0 {edge(2, 0)+1n} {vdd} {edge(2, 11)} {vdd} {edge(2, 11)+1n} 0
+ {edge(3, 0)} 0 {edge(3, 0)+1n} {vdd} {edge(3, 11)} {vdd} {edge(3, 11)+1n} 0)

* Drive shr over steps 17 to 28
Vshr shr_source 0 pwl(0 0
+ {edge(0, 17)} 0 {edge(0, 17)+1n} {vdd} {edge(0, 28)} {vdd} {edge(0, 28)+1n} 0
+ {edge(1, 17)} 0 {edge(1, 17)+1n} {vdd} {edge(1, 28)} {vdd} {edge(1, 28)+1n} 0
+ {edge(2, 17)} 0 {edge(2, 17)+1n} {vdd} {edge(2, 28)} {vdd} {edge(2, 28)+1n} 0
+ {edge(3, 17)} 0 {edge(3, 17)+1n} {vdd} {edge(3, 28)} {vdd} {edge(3, 28)+1n} 0)

* Drive colsel_n low over steps 29 to 38
Vcolsel_n colsel_n_source 0 pwl(0 {vdd}
+ {edge(0, 29)} {vdd} {edge(0, 29)+1n} 0 {edge(0, 38)} 0 {edge(0, 38)+1n} {vdd}
+ {edge(1, 29)} {vdd} {edge(1, 29)+1n} 0 {edge(1, 38)} 0 {edge(1, 38)+1n} {vdd}
+ {edge(2, 29)} {vdd} {edge(2, 29)+1n} 0 {edge(2, 38)} 0 {edge(2, 38)+1n} {vdd}
+ {edge(3, 29)} {vdd} {edge(3, 29)+1n} 0 {edge(3, 38)} 0 {edge(3, 38)+1n} {vdd})

* Select the pixel over steps 0 to 29
Vsel sel_source 0 pwl(0 0
+ {edge(0, 0)} 0 {edge(0, 0)+1n} {vdd} {edge(0, 29)} {vdd} {edge(0, 29)+1n} 0
+ {edge(1, 0)} 0 {edge(1, 0)+1n} {vdd} {edge(1, 29)} {vdd} {edge(1, 29)+1n} 0
+ {edge(2, 0)} 0 {edge(2, 0)+1n} {vdd} {edge(2, 29)} {vdd} {edge(2, 29)+1n} 0
+ {edge(3, 0)} 0 {edge(3, 0)+1n} {vdd} {edge(3, 29)} {vdd} {edge(3, 29)+1n} 0)

* Drive cb over steps 34 to 35
Vcb cb_source 0 pwl(0 0
+ {edge(0, 34)} 0 {edge(0, 34)+1n} {vdd} {edge(0, 35)} {vdd} {edge(0, 35)+1n} 0
+ {edge(1, 34)} 0 {edge(1, 34)+1n} {vdd} {edge(1, 35)} {vdd} {edge(1, 35)+1n} 0
+ {edge(2, 34)} 0 {edge(2, 34)+1n} {vdd} {edge(2, 35)} {vdd} {edge(2, 35)+1n} 0
+ {edge(3, 34)} 0 {edge(3, 34)+1n} {vdd} {edge(3, 35)} {vdd} {edge(3, 35)+1n} 0)

* Feed each buffer through 100 Ohm
Rshs shs_source shs 100
Rshr shr_source shr 100
Rcolsel_n colsel_n_source colsel_n 100
Rcb cb_source cb 100
Rsel sel_source sel 100

* column control drivers
Xdrive_shs shs vss vss vdd_logic vdd_logic shs_line sky130_fd_sc_hd__buf_8
Xdrive_shr shr vss vss vdd_logic vdd_logic shr_line sky130_fd_sc_hd__buf_8
Xdrive_cb cb vss vss vdd_logic vdd_logic cb_line sky130_fd_sc_hd__buf_8
Xdrive_colsel_n colsel_n vss vss vdd_logic vdd_logic colsel_n_line sky130_fd_sc_hd__buf_8

* row select driver, buf_4 as in the row drivers
Xdrive_sel sel vss vss vdd_logic vdd_logic sel_line sky130_fd_sc_hd__buf_4

* Mark the A1 strobe over steps 32 to 33 and the A2 strobe over steps 36 to 37. The measurement takes each
* read as its strobe falls. The marks drive nothing, as the sequencer's strobes drive only the next stage.
Va1_strobe a1_strobe 0 pwl(0 0
+ {edge(0, 32)} 0 {edge(0, 32)+1n} {vdd} {edge(0, 33)} {vdd} {edge(0, 33)+1n} 0
+ {edge(1, 32)} 0 {edge(1, 32)+1n} {vdd} {edge(1, 33)} {vdd} {edge(1, 33)+1n} 0
+ {edge(2, 32)} 0 {edge(2, 32)+1n} {vdd} {edge(2, 33)} {vdd} {edge(2, 33)+1n} 0
+ {edge(3, 32)} 0 {edge(3, 32)+1n} {vdd} {edge(3, 33)} {vdd} {edge(3, 33)+1n} 0)
Va2_strobe a2_strobe 0 pwl(0 0
+ {edge(0, 36)} 0 {edge(0, 36)+1n} {vdd} {edge(0, 37)} {vdd} {edge(0, 37)+1n} 0
+ {edge(1, 36)} 0 {edge(1, 36)+1n} {vdd} {edge(1, 37)} {vdd} {edge(1, 37)+1n} 0
+ {edge(2, 36)} 0 {edge(2, 36)+1n} {vdd} {edge(2, 37)} {vdd} {edge(2, 37)+1n} 0
+ {edge(3, 36)} 0 {edge(3, 36)+1n} {vdd} {edge(3, 37)} {vdd} {edge(3, 37)+1n} 0)

* Keep the nodes that the measurement reads
.save v(sel_line) v(shs_line) v(shr_line) v(cb_line) v(colsel_n_line) v(a1_strobe) v(a2_strobe) v(col) v(bus_s) v(bus_r)

* Tighten the relative tolerance to 1e-5, since the figure is a difference of a few hundred uV between nodes
* near 1 V. At the default 1e-3 one ff_hot mismatch sample moved its column level by 3 mV and its last two reads
* differed by 39 uV. At 1e-4 one ss_cold sample moved a read by 15 uV, and at 3e-5 another one by 5 uV. At 1e-5
* the reads lie within 0.2 uV of a run at 3e-6, for about 1.8 times the time of the default.
.option reltol=1e-5

* Stop half a clock after the last A2 strobe falls
.csparam stop_time={last_a2+clock_period/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 3n
let sel = v(sel_line)
let shs = v(shs_line)
let shr = v(shr_line)
let cb = v(cb_line)
let colsel_n = v(colsel_n_line)
wrdata waves.txt sel shs shr cb colsel_n a1_strobe a2_strobe col bus_s bus_r
.endc
.end
