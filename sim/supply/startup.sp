startup : local supply from a supply ramp, load idle
* ------------------------------------------------------------------
* startup.sp : rail from a 1 us supply ramp with the delay cells idle
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/sim/supply/local_supply.spice

.option method=trap

.param ramp = 1u

* ------------------------------------------------------------------
* supply ramp and local supply
* ------------------------------------------------------------------
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xsupply vdd rail 0 local_supply

* ------------------------------------------------------------------
* idle load: driver, slave at code 16, cell input load
* ------------------------------------------------------------------
vlow  low  0 0
xdrive  low low low low low in rail 0 fine_delay
xslave  in low low low low vdd low low low out rail 0 dcdl_cell
xload   out low rail 0 cell_load

* ------------------------------------------------------------------
* run and figures
* ------------------------------------------------------------------
.save v(vdd) v(rail) v(xsupply.gate) i(vsupply)
.tran 1n 10u 0 5n

.meas tran rail_final  avg v(rail) from=9u to=10u
.meas tran gate_final  avg v(xsupply.gate) from=9u to=10u
.meas tran rail_peak   max v(rail)
* An idle rail settles at vdd, so vdd sets the 90 % and 99 % levels,
* since a measure cannot take another measure as its level.
.meas tran rail_90     when v(rail)={0.9*vdd} rise=1
.meas tran rail_99     when v(rail)={0.99*vdd} rise=1
.meas tran rail_2u     find v(rail) at=2u
.meas tran rail_4u     find v(rail) at=4u
.meas tran supply_idle avg i(vsupply) from=9u to=10u

.end
