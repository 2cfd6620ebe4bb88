* codestep : bias lines and slave delay across a code update
* ------------------------------------------------------------------
* codestep.sp : starved cells, code update against the filtered biases
* ------------------------------------------------------------------

.include $ROOT/sim/review/quiet_cells.spice
.include $ROOT/sim/ripple/quiet_bias.spice
.include $ROOT/sim/ripple/slave_bias.spice

.param before = 15
.param after  = 16
.param which  = 1
.param stop   = 400n
.param master_after = {which > 0.5 ? before : after}
.param slave_after  = {which > 0.5 ? after : before}
.func bit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i + 1))}
.csparam supply={vdd}
.csparam code_before={before}
.csparam code_after={after}
.csparam stepped={which}
.csparam stop_time={stop}

.option method=trap

* ------------------------------------------------------------------
* supply, probe pulses and codes
* ------------------------------------------------------------------
* which = 1 steps the slave code, which = 0 the master code, at 40 ns.
vsupply  vdd 0 {vdd}
vprobe   probe_src 0 pulse(0 {vdd} 5n 60p 60p 400p 10n)
rprobe   probe_src slave_in 50

vm0 m0 0 pwl(0 {vdd*bit(before,0)} 40n {vdd*bit(before,0)} 40.05n {vdd*bit(master_after,0)})
vm1 m1 0 pwl(0 {vdd*bit(before,1)} 40n {vdd*bit(before,1)} 40.05n {vdd*bit(master_after,1)})
vm2 m2 0 pwl(0 {vdd*bit(before,2)} 40n {vdd*bit(before,2)} 40.05n {vdd*bit(master_after,2)})
vm3 m3 0 pwl(0 {vdd*bit(before,3)} 40n {vdd*bit(before,3)} 40.05n {vdd*bit(master_after,3)})
vm4 m4 0 pwl(0 {vdd*bit(before,4)} 40n {vdd*bit(before,4)} 40.05n {vdd*bit(master_after,4)})
vm5 m5 0 pwl(0 {vdd*bit(before,5)} 40n {vdd*bit(before,5)} 40.05n {vdd*bit(master_after,5)})
vm6 m6 0 pwl(0 {vdd*bit(before,6)} 40n {vdd*bit(before,6)} 40.05n {vdd*bit(master_after,6)})
vm7 m7 0 pwl(0 {vdd*bit(before,7)} 40n {vdd*bit(before,7)} 40.05n {vdd*bit(master_after,7)})
vs0 s0 0 pwl(0 {vdd*bit(before,0)} 40n {vdd*bit(before,0)} 40.05n {vdd*bit(slave_after,0)})
vs1 s1 0 pwl(0 {vdd*bit(before,1)} 40n {vdd*bit(before,1)} 40.05n {vdd*bit(slave_after,1)})
vs2 s2 0 pwl(0 {vdd*bit(before,2)} 40n {vdd*bit(before,2)} 40.05n {vdd*bit(slave_after,2)})
vs3 s3 0 pwl(0 {vdd*bit(before,3)} 40n {vdd*bit(before,3)} 40.05n {vdd*bit(slave_after,3)})
vs4 s4 0 pwl(0 {vdd*bit(before,4)} 40n {vdd*bit(before,4)} 40.05n {vdd*bit(slave_after,4)})
vs5 s5 0 pwl(0 {vdd*bit(before,5)} 40n {vdd*bit(before,5)} 40.05n {vdd*bit(slave_after,5)})
vs6 s6 0 pwl(0 {vdd*bit(before,6)} 40n {vdd*bit(before,6)} 40.05n {vdd*bit(slave_after,6)})
vs7 s7 0 pwl(0 {vdd*bit(before,7)} 40n {vdd*bit(before,7)} 40.05n {vdd*bit(slave_after,7)})

* ------------------------------------------------------------------
* master line at rest, slave probed
* ------------------------------------------------------------------
xbias    vdd quiet_high quiet_low bias_n 0 quiet_bias
xforward vdd bias_n bias_slave 0 slave_bias

xcell1 0     m0 m1 m2 m3 m4 m5 m6 m7 tap1 vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell2 tap1  m0 m1 m2 m3 m4 m5 m6 m7 tap2 vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell3 tap2  m0 m1 m2 m3 m4 m5 m6 m7 tap3 vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell4 tap3  m0 m1 m2 m3 m4 m5 m6 m7 mout vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xdummy mout  m7 vdd 0 quiet_high quiet_low bias_n cell_load_starved

xslave slave_in s0 s1 s2 s3 s4 s5 s6 s7 slave_out vdd 0 quiet_high quiet_low bias_slave dcdl_cell_starved
xload  slave_out s7 vdd 0 quiet_high quiet_low bias_slave cell_load_starved
cslave_out slave_out 0 1.5f

.control
let half = supply/2
save v(slave_in) v(slave_out) v(bias_n) v(bias_slave) v(quiet_high) v(quiet_low)
tran 5p $&stop_time 0 40p

* ------------------------------------------------------------------
* delay of every probe edge
* ------------------------------------------------------------------
let count = floor((stop_time - 6e-9)/10e-9)
let delays = vector(count)
let k = 0
while k < count
  let from = 4e-9 + k*10e-9
  meas tran edge_in when v(slave_in)=$&half rise=1 td=$&from
  meas tran edge_out when v(slave_out)=$&half rise=1 td=$&edge_in
  let delays[k] = 1e12*(edge_out - edge_in)
  let k = k + 1
end
meas tran bias_n_rest find v(bias_n) at=39e-9
meas tran bias_slave_rest find v(bias_slave) at=39e-9
meas tran bias_n_low min v(bias_n) from=40e-9 to=$&stop_time
meas tran bias_slave_low min v(bias_slave) from=40e-9 to=$&stop_time
meas tran bias_slave_high max v(bias_slave) from=40e-9 to=$&stop_time
let bias_n_dip_mv = 1e3*(bias_n_low - bias_n_rest)
let bias_slave_dip_mv = 1e3*(bias_slave_low - bias_slave_rest)
let bias_slave_rise_mv = 1e3*(bias_slave_high - bias_slave_rest)
let bias_n_v = bias_n_rest
foreach figure bias_n_v bias_n_dip_mv bias_slave_dip_mv bias_slave_rise_mv
  let value = $figure
  echo $figure = $&value
end
let k = 0
while k < count
  let t_ns = 5 + 10*k
  let value = delays[k]
  echo edge_at_ns $&t_ns delay_ps $&value
  let k = k + 1
end
quit
.endc

.end
