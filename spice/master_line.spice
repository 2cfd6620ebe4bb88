* ------------------------------------------------------------------
* master_line.spice : four DCDL cells on one code
* ------------------------------------------------------------------

.subckt master_line in b0 b1 b2 b3 b4 b5 b6 b7 out vdd vss
xcell1 in    b0 b1 b2 b3 b4 b5 b6 b7 tap1 vdd vss dcdl_cell
xcell2 tap1  b0 b1 b2 b3 b4 b5 b6 b7 tap2 vdd vss dcdl_cell
xcell3 tap2  b0 b1 b2 b3 b4 b5 b6 b7 tap3 vdd vss dcdl_cell
xcell4 tap3  b0 b1 b2 b3 b4 b5 b6 b7 out  vdd vss dcdl_cell

* dummy cell input, as the slave sees
xdummy out b7 vdd vss cell_load
.ends master_line
