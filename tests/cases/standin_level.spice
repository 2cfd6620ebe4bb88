* ------------------------------------------------------------------
* standin_level.spice : two RC stages standing in for a SPICE level
* ------------------------------------------------------------------

.subckt rc_pair in out vss
x1 in mid vss rc_stage
x2 mid out vss rc_stage
.ends rc_pair
