* Readout noise estimate in fast mode
.include lib/column_supplies.spice
.include lib/row_drivers.spice

* Hold every row line and column control line at a DC level, in fast mode.
* Row 0 is selected, every other row is idle, and no pixel is being reset.
Vrst0 rst0 0 0
Vrd0 rd0 0 {vdd}
Vrst1 rst1 0 0
Vrd1 rd1 0 {vdd}
Vrst2 rst2 0 0
Vrd2 rd2 0 {vdd}
Vrst3 rst3 0 0
Vrd3 rd3 0 {vdd}
Vrst4 rst4 0 0
Vrd4 rd4 0 {vdd}
Vrst5 rst5 0 0
Vrd5 rd5 0 {vdd}
Vrst6 rst6 0 0
Vrd6 rd6 0 {vdd}
Vrst7 rst7 0 0
Vrd7 rd7 0 {vdd}
Vrst8 rst8 0 0
Vrd8 rd8 0 {vdd}
Vrst9 rst9 0 0
Vrd9 rd9 0 {vdd}
Vrst10 rst10 0 0
Vrd10 rd10 0 {vdd}
Vrst11 rst11 0 0
Vrd11 rd11 0 {vdd}
Vrst12 rst12 0 0
Vrd12 rd12 0 {vdd}
Vrst13 rst13 0 0
Vrd13 rd13 0 {vdd}
Vrst14 rst14 0 0
Vrd14 rd14 0 {vdd}
Vrst15 rst15 0 0
Vrd15 rd15 0 {vdd}
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
Vsink_fast sink_fast 0 {vdd}

* Hold the selected pixel's floating diffusion near its level after a reset, where the column sits just
* under its dark level. A released floating diffusion has no DC path, so the operating point would leave it
* at the photodiode's leakage level near 0.06 V with the pixel follower off and the column at ground.
* The hold is 1 TOhm made noiseless, whose pole at about 12 Hz lies far below the 100 kHz band edge.
Vfloating_level floating_level 0 {vdd-0.6}
Rfloating_hold pd0 floating_level 1e12 noisy=0

* Set the column switches as in the signal sample
Vshs shs 0 {vdd}
Vshr shr 0 0
Vcb cb 0 0
Vcolsel colsel_n 0 {vdd}

* Hold both hold nodes at the column's level through 1 TOhm made noiseless, so that each has a DC level
* while its sampling switch is open. The pole of 2 pF and 1 TOhm lies near 0.1 Hz, far below the band.
Rhold_s xcolumn.xcore.hold_s xcolumn.col 1e12 noisy=0
Rhold_r xcolumn.xcore.hold_r xcolumn.col 1e12 noisy=0

* The noise is integrated from 100 kHz, the corner of the double sampling, which takes its two samples
* about 1 us apart. Each stage is its own .noise run with the switches set as in its phase:
* sampling onto hold_s, crowbar across the pair, then the followers reading onto the bus.
* Every run lists each device's part, with the stage total, in a file of its own.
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

* Sample the column onto hold_s
noise v(xcolumn.xcore.hold_s) vnoise_input dec 20 100k 100g 1
setplot noise2
print all > sample_stage_noise.txt

* Open the crowbar across the two hold capacitors
alter vsel0 dc=0
alter vshs dc=0
alter vcb dc=$&supply
noise v(xcolumn.xcore.hold_r, xcolumn.xcore.hold_s) vnoise_input dec 20 100k 100g 1
setplot noise4
print all > crowbar_stage_noise.txt

* Read both holds through the followers with both sampling switches open, as in a read
alter vcb dc=0
alter vsel0 dc=$&supply
alter vcolsel dc=0
noise v(bus_r, bus_s) vnoise_input dec 20 100k 100g 1
setplot noise6
print all > follower_stage_noise.txt
.endc
.end
