* ------------------------------------------------------------------
* master_line.spice : four DCDL cells on one code
* ------------------------------------------------------------------

.subckt master_line in b0 b1 b2 b3 b4 b5 b6 b7 out vdd vss
xcell1 in    b0 b1 b2 b3 b4 b5 b6 b7 tap1 vdd vss dcdl_cell
xcell2 tap1  b0 b1 b2 b3 b4 b5 b6 b7 tap2 vdd vss dcdl_cell
xcell3 tap2  b0 b1 b2 b3 b4 b5 b6 b7 tap3 vdd vss dcdl_cell
xcell4 tap3  b0 b1 b2 b3 b4 b5 b6 b7 out  vdd vss dcdl_cell

* dummy cell input, as the slave sees
* Only b7 gates a device at the cell input, so the other dummy bits are tied low
* to keep the dummy from burning a full cell of power on every launch.
xdummy out vss vss vss vss vss vss vss b7 dummy_out vdd vss dcdl_cell
.ends master_line
