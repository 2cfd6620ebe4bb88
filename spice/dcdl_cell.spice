* ------------------------------------------------------------------
* dcdl_cell.spice : coarse then fine delay, one DCDL cell
* ------------------------------------------------------------------

.subckt dcdl_cell in b0 b1 b2 b3 b4 b5 b6 b7 out vdd vss
xcoarse in b4 b5 b6 b7 coarse_out vdd vss coarse_delay
xfine coarse_out b0 b1 b2 b3 out vdd vss fine_delay
.ends dcdl_cell
