* phase : small-signal transfer of vdd onto the slave foot bias
* ------------------------------------------------------------------
* phase.sp : gain and phase of bias_slave against vdd
* ------------------------------------------------------------------

.include $ROOT/sim/review/quiet_cells_sized.spice
.include $ROOT/sim/ripple/quiet_bias.spice
.include $ROOT/sim/ripple/slave_bias.spice

.param code = 14
.csparam slave_code={code}

* ------------------------------------------------------------------
* supply with a unit ac term, slave and its load at rest
* ------------------------------------------------------------------
vsupply  vdd 0 dc {vdd} ac 1

xbias    vdd quiet_high quiet_low bias_n 0 quiet_bias
xforward vdd bias_n bias_slave 0 slave_bias
xslave 0 s0 s1 s2 s3 s4 s5 s6 s7 slave_out vdd 0 quiet_high quiet_low bias_slave dcdl_cell_starved
xload  slave_out s7 vdd 0 quiet_high quiet_low bias_slave cell_load_starved

xcell1 0     s0 s1 s2 s3 s4 s5 s6 s7 tap1 vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell2 tap1  s0 s1 s2 s3 s4 s5 s6 s7 tap2 vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell3 tap2  s0 s1 s2 s3 s4 s5 s6 s7 tap3 vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell4 tap3  s0 s1 s2 s3 s4 s5 s6 s7 mout vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xdummy mout  s7 vdd 0 quiet_high quiet_low bias_n cell_load_starved

vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0

.control
let index = 0
while index < 8
  let level = @vsupply[dc]*(floor(slave_code/2^index) - 2*floor(slave_code/2^(index + 1)))
  alter vs$&index dc = $&level
  let index = index + 1
end
op
let bias_n_v = v(bias_n)
let reference_v = v(xbias.reference)
let slave_offset_mv = 1e3*(v(bias_slave) - v(bias_n))
let bias_drop_mv = 1e3*(v(xbias.reference) - v(bias_n))
let bias_slave_v = v(bias_slave)
let drain_v = v(xforward.drain)
let quiet_high_v = v(quiet_high)
let quiet_low_mv = 1e3*v(quiet_low)
let supply_ua = -1e6*i(vsupply)
foreach figure bias_n_v reference_v slave_offset_mv bias_drop_mv bias_slave_v drain_v quiet_high_v quiet_low_mv supply_ua
  let value = $figure
  echo $figure = $&value
end
ac dec 20 10k 1g
let gain = v(bias_slave)
let drain_gain = v(xforward.drain)
let bias_gain = v(bias_n)
foreach f 1e5 1e6 3e6 1e7 3e7 1e8
  meas ac slave_db find vdb(bias_slave) at=$f
  meas ac slave_deg find vp(bias_slave) at=$f
  meas ac drain_db find vdb(xforward.drain) at=$f
  meas ac drain_deg find vp(xforward.drain) at=$f
  meas ac bias_db find vdb(bias_n) at=$f
  let slave_gain = 10^(slave_db/20)
  let slave_phase = 180*slave_deg/pi
  let drain_phase = 180*drain_deg/pi
  let drain_gain_lin = 10^(drain_db/20)
  let bias_gain_lin = 10^(bias_db/20)
  echo at $f slave_gain $&slave_gain slave_phase_deg $&slave_phase drain_gain $&drain_gain_lin drain_phase_deg $&drain_phase bias_n_gain $&bias_gain_lin
end
quit
.endc

.end
