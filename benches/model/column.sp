* Whole column for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../lib/column_supplies.spice
.include ../lib/row_zero_driver.spice
.include drive.spice

* Step the photo-charge by 1.1 fC a row from row 2 on, up to 3.3 fC in row 5.
* Rows 0 and 1 are dark and clear the history of the start.
.param charge_step=1.1f

* Deliver each row's charge in the read phase of the row before, 190 ns at full level with 10 ns edges
Ipd0 pd0 vss pwl(0 0
+ {edge(2, 30)} 0 {edge(2, 30)+10n} {1*charge_step/190n} {edge(2, 30)+190n} {1*charge_step/190n} {edge(2, 30)+200n} 0
+ {edge(3, 30)} 0 {edge(3, 30)+10n} {2*charge_step/190n} {edge(3, 30)+190n} {2*charge_step/190n} {edge(3, 30)+200n} 0
+ {edge(4, 30)} 0 {edge(4, 30)+10n} {3*charge_step/190n} {edge(4, 30)+190n} {3*charge_step/190n} {edge(4, 30)+200n} 0)

* Keep the nodes that the model compares
.save v(sel0) v(pd0) v(xcolumn.col) v(xcolumn.xcore.hold_s) v(xcolumn.xcore.hold_r) v(bus_s) v(bus_r) @ipd0[current]

* Stop after the A2 strobe of row 5
.csparam stop_time={edge(5, 38)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_time 0 5n
let sel = v(sel0)
let fd = v(pd0)
let column = v(xcolumn.col)
let hold_s = v(xcolumn.xcore.hold_s)
let hold_r = v(xcolumn.xcore.hold_r)
let photocurrent = @ipd0[current]
wrdata column.txt sel fd column hold_s hold_r bus_s bus_r photocurrent
.endc
.end
