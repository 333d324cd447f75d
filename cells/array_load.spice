* Lumped load of the other columns
.subckt array_load vdd vss vbn vcas vbp
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ shs shr cb colsel_n sink_fast
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col hold_s hold_r bus_s bus_r

* Each device stands for the same device in 127 columns, so it carries m=127 times its own count.
* One mismatch draw for all of them is right for a lumped load. The lumped nodes are ports only so
* that the level above can place their wire loads.

* pixels of row 0
XPIXEL0_RESET rd0 rst0 pd0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL0_FOLLOWER vdd pd0 pixel0_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL0_SELECT pixel0_source sel0 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 0, 3.2 um squares
XPIXEL0_PHOTODIODE vss pd0 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 1
XPIXEL1_RESET rd1 rst1 pd1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL1_FOLLOWER vdd pd1 pixel1_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL1_SELECT pixel1_source sel1 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 1, 3.2 um squares
XPIXEL1_PHOTODIODE vss pd1 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 2
XPIXEL2_RESET rd2 rst2 pd2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL2_FOLLOWER vdd pd2 pixel2_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL2_SELECT pixel2_source sel2 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 2, 3.2 um squares
XPIXEL2_PHOTODIODE vss pd2 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 3
XPIXEL3_RESET rd3 rst3 pd3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL3_FOLLOWER vdd pd3 pixel3_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL3_SELECT pixel3_source sel3 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 3, 3.2 um squares
XPIXEL3_PHOTODIODE vss pd3 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 4
XPIXEL4_RESET rd4 rst4 pd4 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL4_FOLLOWER vdd pd4 pixel4_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL4_SELECT pixel4_source sel4 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 4, 3.2 um squares
XPIXEL4_PHOTODIODE vss pd4 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 5
XPIXEL5_RESET rd5 rst5 pd5 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL5_FOLLOWER vdd pd5 pixel5_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL5_SELECT pixel5_source sel5 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 5, 3.2 um squares
XPIXEL5_PHOTODIODE vss pd5 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 6
XPIXEL6_RESET rd6 rst6 pd6 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL6_FOLLOWER vdd pd6 pixel6_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL6_SELECT pixel6_source sel6 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 6, 3.2 um squares
XPIXEL6_PHOTODIODE vss pd6 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 7
XPIXEL7_RESET rd7 rst7 pd7 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL7_FOLLOWER vdd pd7 pixel7_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL7_SELECT pixel7_source sel7 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 7, 3.2 um squares
XPIXEL7_PHOTODIODE vss pd7 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 8
XPIXEL8_RESET rd8 rst8 pd8 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL8_FOLLOWER vdd pd8 pixel8_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL8_SELECT pixel8_source sel8 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 8, 3.2 um squares
XPIXEL8_PHOTODIODE vss pd8 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 9
XPIXEL9_RESET rd9 rst9 pd9 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL9_FOLLOWER vdd pd9 pixel9_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL9_SELECT pixel9_source sel9 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 9, 3.2 um squares
XPIXEL9_PHOTODIODE vss pd9 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 10
XPIXEL10_RESET rd10 rst10 pd10 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL10_FOLLOWER vdd pd10 pixel10_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL10_SELECT pixel10_source sel10 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 10, 3.2 um squares
XPIXEL10_PHOTODIODE vss pd10 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 11
XPIXEL11_RESET rd11 rst11 pd11 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL11_FOLLOWER vdd pd11 pixel11_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL11_SELECT pixel11_source sel11 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 11, 3.2 um squares
XPIXEL11_PHOTODIODE vss pd11 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 12
XPIXEL12_RESET rd12 rst12 pd12 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL12_FOLLOWER vdd pd12 pixel12_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL12_SELECT pixel12_source sel12 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 12, 3.2 um squares
XPIXEL12_PHOTODIODE vss pd12 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 13
XPIXEL13_RESET rd13 rst13 pd13 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL13_FOLLOWER vdd pd13 pixel13_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL13_SELECT pixel13_source sel13 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 13, 3.2 um squares
XPIXEL13_PHOTODIODE vss pd13 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 14
XPIXEL14_RESET rd14 rst14 pd14 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL14_FOLLOWER vdd pd14 pixel14_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL14_SELECT pixel14_source sel14 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 14, 3.2 um squares
XPIXEL14_PHOTODIODE vss pd14 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* pixels of row 15
XPIXEL15_RESET rd15 rst15 pd15 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XPIXEL15_FOLLOWER vdd pd15 pixel15_source vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=127
XPIXEL15_SELECT pixel15_source sel15 col vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* photodiodes of row 15, 3.2 um squares
XPIXEL15_PHOTODIODE vss pd15 sky130_fd_pr__diode_pw2nd_05v5 area=10.24 perim=12.8 m=127

* column sinks
XSINK_CASCODE col vcas sink_tail vss sky130_fd_pr__nfet_01v8 W=14.6 L=0.5 nf=1 ad=4.234 as=4.234 pd=30.18 ps=30.18 m=127
XSINK_SLOW sink_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=127
XSINK_SWITCH sink_tail sink_fast sink_leg vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=127
XSINK_FAST sink_leg vbn vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1270

* signal sample branches
XSAMPLE_S_M1 col shs hold_s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=127
XSAMPLE_S_C1 hold_s vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127
XSAMPLE_S_C2 hold_s vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127
XSAMPLE_S_C3 hold_s vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127
XSAMPLE_S_C4 hold_s vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127

* reset sample branches
XSAMPLE_R_M1 col shr hold_r vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=127
XSAMPLE_R_C1 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127
XSAMPLE_R_C2 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127
XSAMPLE_R_C3 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127
XSAMPLE_R_C4 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127

* crowbar switches
XCROWBAR_M1 hold_s cb hold_r vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127

* follower source equalizers
XEQUALIZE follower_source_s colsel_n follower_source_r vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127

* output followers of bus_s
XFOLLOWER_S_M1 vss hold_s follower_source_s follower_source_s sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=127
XFOLLOWER_S_C1 follower_source_s vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127
XFOLLOWER_S_M2 follower_source_s colsel_n bus_s bus_s sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=127

* bus loads of bus_s
XLOAD_S_CUT load_source_s colsel_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=127
XLOAD_S_U1 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U2 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U3 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U4 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U5 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U6 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U7 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U8 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U9 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_U10 bus_s vbp load_source_s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_C1 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_C2 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_C3 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_C4 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_C5 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_C6 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_S_C7 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127

* next stage inputs on bus_s, 0.2 pF each
XNEXT_S bus_s vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 m=127

* output followers of bus_r
XFOLLOWER_R_M1 vss hold_r follower_source_r follower_source_r sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=127
XFOLLOWER_R_C1 follower_source_r vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=127
XFOLLOWER_R_M2 follower_source_r colsel_n bus_r bus_r sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=127

* bus loads of bus_r
XLOAD_R_CUT load_source_r colsel_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=127
XLOAD_R_U1 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U2 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U3 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U4 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U5 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U6 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U7 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U8 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U9 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_U10 bus_r vbp load_source_r vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_C1 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_C2 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_C3 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_C4 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_C5 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_C6 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127
XLOAD_R_C7 colsel_n vbp colsel_n vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=127

* next stage inputs on bus_r, 0.2 pF each
XNEXT_R bus_r vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 m=127

.ends array_load
