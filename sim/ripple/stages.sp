* stages : slave cell delay and supply step per stage
* ------------------------------------------------------------------
* stages.sp : slave cell stage delays against a supply step
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/sim/ripple/quiet_cells.spice
.include $ROOT/sim/ripple/quiet_bias.spice

.param code = 9
.param step = 10m
.csparam supply={vdd}
.csparam delta={step}
.csparam slave_code={code}

.option method=trap

* ------------------------------------------------------------------
* supplies, pulse source and code
* ------------------------------------------------------------------
* The path supply steps at 0.2 ns and stays there, so the cell sees a
* 10 MHz ripple as a slow level. The code bits stay on the clean level.
vpath   vdd_path  0  pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd})
vclean  vdd_clean 0  {vdd}

* Two pulses a period at 400 MHz, as dcc_pulse makes them.
vsrc    src       0  pulse(0 {vdd} 1n 150p 150p 500p 1.25n)
rsrc    src       drive_in 50

vb0     b0 0 0
vb1     b1 0 0
vb2     b2 0 0
vb3     b3 0 0
vb4     b4 0 0
vb5     b5 0 0
vb6     b6 0 0
vb7     b7 0 0
vlow    low 0 0

* ------------------------------------------------------------------
* driver, slave and its loads
* ------------------------------------------------------------------
* A fine section at code 0 stands in for the output stage of dcc_pulse.
xdrive  drive_in low low low low slave_in vdd_path 0 fine_delay
xslave  slave_in b0 b1 b2 b3 b4 b5 b6 b7 slave_out vdd_path 0 dcdl_cell
xload   slave_out b7 vdd_path 0 cell_load
xtoggle slave_out vdd_clean toggle_out vdd_path 0 dcc_toggle
cin     slave_in  0 2.5f
cout    slave_out 0 1.5f

* ------------------------------------------------------------------
* the same with starved stacks
* ------------------------------------------------------------------
xbias   vdd_path quiet_high quiet_low bias_n 0 quiet_bias
xdrive_q drive_in low low low low q_in vdd_path 0 quiet_high quiet_low bias_n fine_delay_starved
xslave_q q_in b0 b1 b2 b3 b4 b5 b6 b7 q_out vdd_path 0 quiet_high quiet_low bias_n dcdl_cell_starved
xload_q  q_out b7 vdd_path 0 quiet_high quiet_low bias_n cell_load_starved
xtoggle_q q_out vdd_clean q_toggle vdd_path 0 dcc_toggle
cin_q   q_in  0 2.5f
cout_q  q_out 0 1.5f

.control
let half = supply/2
let index = 0
while index < 8
  let level = supply*(floor(slave_code/2^index) - 2*floor(slave_code/2^(index + 1)))
  alter vb$&index dc = $&level
  let index = index + 1
end

* ------------------------------------------------------------------
* nominal, then stepped down and up
* ------------------------------------------------------------------
* Edges of the sixth pulse, taken at half the nominal supply.
let delays = vector(21)
let quiet = vector(21)
let levels = vector(6)
let bias = vector(3)
let s = 0
while s < 3
  let level = supply + (s - 1)*delta
  set wave = ( 0 $&supply 0.2e-9 $&supply 0.3e-9 $&level )
  alter @vpath[pwl] = [ $wave ]
  save v(slave_in) v(xslave.xcoarse.tap3) v(xslave.xcoarse.tap2) v(xslave.xcoarse.tap1) v(xslave.coarse_out) v(xslave.xfine.node) v(slave_out) v(q_in) v(xslave_q.xcoarse.tap3) v(xslave_q.xcoarse.tap2) v(xslave_q.xcoarse.tap1) v(xslave_q.coarse_out) v(xslave_q.xfine.node) v(q_out) v(quiet_high) v(quiet_low) v(bias_n)
  tran 2p 10n 0 2p
  let from = 7e-9
  meas tran t_in    when v(slave_in)=$&half rise=1 td=$&from
  meas tran t_tap3  when v(xslave.xcoarse.tap3)=$&half fall=1 td=$&t_in
  meas tran t_tap2  when v(xslave.xcoarse.tap2)=$&half rise=1 td=$&t_in
  meas tran t_tap1  when v(xslave.xcoarse.tap1)=$&half fall=1 td=$&t_in
  meas tran t_cout  when v(xslave.coarse_out)=$&half rise=1 td=$&t_in
  meas tran t_node  when v(xslave.xfine.node)=$&half fall=1 td=$&t_in
  meas tran t_out   when v(slave_out)=$&half rise=1 td=$&t_in
  meas tran u_in    when v(q_in)=$&half rise=1 td=$&from
  meas tran u_tap3  when v(xslave_q.xcoarse.tap3)=$&half fall=1 td=$&u_in
  meas tran u_tap2  when v(xslave_q.xcoarse.tap2)=$&half rise=1 td=$&u_in
  meas tran u_tap1  when v(xslave_q.xcoarse.tap1)=$&half fall=1 td=$&u_in
  meas tran u_cout  when v(xslave_q.coarse_out)=$&half rise=1 td=$&u_in
  meas tran u_node  when v(xslave_q.xfine.node)=$&half fall=1 td=$&u_in
  meas tran u_out   when v(q_out)=$&half rise=1 td=$&u_in
  let base = 7*s
  let quiet[base + 0] = u_tap3 - u_in
  let quiet[base + 1] = u_tap2 - u_tap3
  let quiet[base + 2] = u_tap1 - u_tap2
  let quiet[base + 3] = u_cout - u_tap1
  let quiet[base + 4] = u_node - u_cout
  let quiet[base + 5] = u_out - u_node
  let quiet[base + 6] = u_out - u_in
  let delays[base + 0] = t_tap3 - t_in
  let delays[base + 1] = t_tap2 - t_tap3
  let delays[base + 2] = t_tap1 - t_tap2
  let delays[base + 3] = t_cout - t_tap1
  let delays[base + 4] = t_node - t_cout
  let delays[base + 5] = t_out - t_node
  let delays[base + 6] = t_out - t_in
  meas tran high_level avg v(quiet_high) from=$&from to=10e-9
  meas tran low_level avg v(quiet_low) from=$&from to=10e-9
  let levels[2*s] = high_level
  let levels[2*s + 1] = low_level
  meas tran bias_level avg v(bias_n) from=$&from to=10e-9
  let bias[s] = bias_level
  destroy all
  let s = s + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
let k = 0
foreach stage mux3_ mux2_ mux1_ mux0_ fine_ output_ cell_
  let delay_ps = 1e12*delays[7 + k]
  let ps_per_mv = 1e12*(delays[14 + k] - delays[k])/(2e3*delta)
  echo $stage"delay_ps" = $&delay_ps
  echo $stage"ps_per_mv" = $&ps_per_mv
  let delay_ps = 1e12*quiet[7 + k]
  let ps_per_mv = 1e12*(quiet[14 + k] - quiet[k])/(2e3*delta)
  echo starved_$stage"delay_ps" = $&delay_ps
  echo starved_$stage"ps_per_mv" = $&ps_per_mv
  let k = k + 1
end
let quiet_high_v = levels[2]
let quiet_low_mv = 1e3*levels[3]
let quiet_high_step_mv = 1e3*(levels[4] - levels[0])
let bias_n_v = bias[1]
let bias_n_step_mv = 1e3*(bias[2] - bias[0])
echo bias_n_v = $&bias_n_v
echo bias_n_step_mv = $&bias_n_step_mv
echo quiet_high_v = $&quiet_high_v
echo quiet_low_mv = $&quiet_low_mv
echo quiet_high_step_mv = $&quiet_high_step_mv
quit
.endc

.end
