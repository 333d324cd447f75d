* Sequencer drive for the column benches

.subckt sequencer_drive clk rst_n fast hold
+ first3 first2 first1 first0 last3 last2 last1 last0
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ shs shr cb colsel_n fast_row sink_fast a1_strobe a2_strobe

* Convert the bench inputs to logic at half the supply
Ainputs [clk rst_n fast hold first3 first2 first1 first0 last3 last2 last1 last0]
+ [clk_d rst_n_d fast_d hold_d first3_d first2_d first1_d first0_d last3_d last2_d last1_d last0_d]
+ sequencer_input_bridge
.model sequencer_input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p)

* Run the sequencer in Icarus.
* The wrapper gates the clock with hold and lists its ports in the order of
* these nodes. ngspice lower-cases the vvp path, and a vvp that does not open
* only prints a message and leaves every output low, so a bench must check
* that sel rises. Every output also reads 0 V at the operating point, because
* d_cosim reports its first values after time zero.
Asequencer [clk_d rst_n_d fast_d hold_d first3_d first2_d first1_d first0_d last3_d last2_d last1_d last0_d]
+ [rst0_d rst1_d rst2_d rst3_d rst4_d rst5_d rst6_d rst7_d rst8_d rst9_d rst10_d rst11_d rst12_d rst13_d rst14_d rst15_d
+ rd0_d rd1_d rd2_d rd3_d rd4_d rd5_d rd6_d rd7_d rd8_d rd9_d rd10_d rd11_d rd12_d rd13_d rd14_d rd15_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d
+ shs_d shr_d cb_d colsel_n_d fast_row_d sink_fast_d a1_strobe_d a2_strobe_d]
+ sequencer_cosim
.model sequencer_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+ delay=1n)

* Drive the outputs to supply levels
Aoutputs
+ [rst0_d rst1_d rst2_d rst3_d rst4_d rst5_d rst6_d rst7_d rst8_d rst9_d rst10_d rst11_d rst12_d rst13_d rst14_d rst15_d
+ rd0_d rd1_d rd2_d rd3_d rd4_d rd5_d rd6_d rd7_d rd8_d rd9_d rd10_d rd11_d rd12_d rd13_d rd14_d rd15_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d
+ shs_d shr_d cb_d colsel_n_d fast_row_d sink_fast_d a1_strobe_d a2_strobe_d]
+ [rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ shs shr cb colsel_n fast_row sink_fast a1_strobe a2_strobe]
+ sequencer_output_bridge
.model sequencer_output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n)

.ends sequencer_drive
