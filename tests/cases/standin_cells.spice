* ------------------------------------------------------------------
* standin_cells.spice : RC stage standing in for a leaf netlist
* ------------------------------------------------------------------

.subckt rc_stage in out vss
r1 in out 1k
c1 out vss 1p
.ends rc_stage
