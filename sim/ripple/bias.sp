* bias : start-up and current of the quiet and slave bias blocks
* ------------------------------------------------------------------
* bias.sp : start-up and current of the bias blocks
* ------------------------------------------------------------------

.include $ROOT/sim/ripple/quiet_bias.spice
.include $ROOT/sim/ripple/slave_bias.spice

.csparam supply={vdd}
.option method=trap

* ------------------------------------------------------------------
* supply ramp from 0 V in 1 us
* ------------------------------------------------------------------
vsupply  vdd 0 pwl(0 0 1u {vdd})

xbias    vdd quiet_high quiet_low bias_n 0 quiet_bias
xforward vdd bias_n bias_slave 0 slave_bias

* The feet of five cells and the code inverters load the bias lines.
cfeet_n  bias_n     0 0.5p
cfeet_s  bias_slave 0 0.1p

.control
save v(bias_n) v(bias_slave) v(quiet_high) v(quiet_low) i(vsupply)
tran 10n 40u 0 20n
meas tran bias_n_v      find v(bias_n)     at=40u
meas tran bias_slave_v  find v(bias_slave) at=40u
meas tran quiet_high_v  find v(quiet_high) at=40u
meas tran quiet_low_mv_raw find v(quiet_low) at=40u
let bias_99 = 0.99*bias_n_v
let slave_99 = 0.99*bias_slave_v
let high_99 = 0.99*quiet_high_v
meas tran bias_settle   when v(bias_n)=$&bias_99 rise=last
meas tran slave_settle  when v(bias_slave)=$&slave_99 rise=last
meas tran high_settle   when v(quiet_high)=$&high_99 rise=last
meas tran supply_current avg i(vsupply) from=35u to=40u
let bias_n_settle_us     = 1e6*bias_settle
let bias_slave_settle_us = 1e6*slave_settle
let quiet_high_settle_us = 1e6*high_settle
let bias_current_ua      = -1e6*supply_current
let bias_power_uw        = bias_current_ua*supply
let quiet_low_mv         = 1e3*quiet_low_mv_raw
foreach figure bias_n_v bias_slave_v quiet_high_v quiet_low_mv bias_n_settle_us bias_slave_settle_us quiet_high_settle_us bias_current_ua bias_power_uw
  let value = $figure
  echo $figure = $&value
end
quit
.endc

.end
