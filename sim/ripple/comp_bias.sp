* comp_bias : start-up, levels and current of the compensation bias
* ------------------------------------------------------------------
* comp_bias.sp : start-up and current of the compensation bias
* ------------------------------------------------------------------

.include $ROOT/sim/ripple/comp_stage.spice

.csparam supply={vdd}
.option method=trap

* ------------------------------------------------------------------
* supply ramp from 0 V in 1 us
* ------------------------------------------------------------------
vsupply vdd 0 pwl(0 0 1u {vdd})
xbias   vdd bias_comp 0 comp_bias_dev

* The feet of the stage load bias_comp.
cfeet   bias_comp 0 20f

* ------------------------------------------------------------------
* a second copy on a steady supply for the operating point
* ------------------------------------------------------------------
vsteady vdd_steady 0 {vdd}
xcheck  vdd_steady check_comp 0 comp_bias_dev
ccheck  check_comp 0 20f

.control
let operating = vector(3)
op
let operating[0] = v(xcheck.xleaf.drain)
let operating[1] = v(check_comp)
let operating[2] = v(xcheck.xleaf.bias_dc)
save v(bias_comp) v(xbias.xleaf.bias_dc) v(xbias.xleaf.drain) i(vsupply)
tran 10n 40u 0 20n
meas tran bias_comp_v find v(bias_comp) at=40u
meas tran drain_v     find v(xbias.xleaf.drain) at=40u
let low_99 = 0.99*bias_comp_v
meas tran settle_low  when v(bias_comp)=$&low_99 cross=last
meas tran bias_peak   max v(bias_comp) from=1u to=40u
meas tran supply_current avg i(vsupply) from=35u to=40u
let settle_us = 1e6*settle_low
let overshoot_mv = 1e3*(bias_peak - bias_comp_v)
let op_drain_v = operating[0]
let op_bias_comp_v = operating[1]
let op_bias_dc_v = operating[2]
let bias_current_ua = -1e6*supply_current
let bias_power_uw   = bias_current_ua*supply
foreach figure op_drain_v op_bias_comp_v op_bias_dc_v bias_comp_v drain_v settle_us overshoot_mv bias_current_ua bias_power_uw
  let value = $figure
  echo $figure = $&value
end
quit
.endc

.end
