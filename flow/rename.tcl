# ------------------------------------------------------------------
# rename.tcl : bracket-free names for clock tree cells
# ------------------------------------------------------------------

# The tree builder names its buffers and nets after the clock net (din[0]).
# The final SPEF round trip then loses every net of such a buffer, so the
# brackets are replaced here. Port nets and names from the RTL, whose
# brackets are escaped, keep their names.
set block [ord::get_db_block]
set bare_bracket {(^|[^\\])[][]}

foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [regexp $bare_bracket $name] } {
    $inst rename [string map {[ _ ] _} $name]
  }
}

foreach net [$block getNets] {
  set name [$net getName]
  if { [llength [$net getBTerms]] == 0 && [regexp $bare_bracket $name] } {
    $net rename [string map {[ _ ] _} $name]
  }
}
