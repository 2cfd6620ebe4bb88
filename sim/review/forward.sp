* forward : strobe path supply step on the reworked cells
* ------------------------------------------------------------------
* forward.sp : strobe path with the ripple-cancelling slave bias
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice
.include $ROOT/sim/review/quiet_cells_sized.spice
.include $ROOT/sim/ripple/quiet_bias.spice
.include $ROOT/sim/ripple/slave_bias.spice
.include $ROOT/sim/ripple/strobe_path_forward.spice

.param code       = 9
.param code_other = 9
.param step       = 10m
.param period     = 2.5n
.csparam supply={vdd}
.csparam delta={step}
.csparam per={period}
.csparam plain_code={code}
.csparam forward_code={code_other}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad, reference, gate and codes
* ------------------------------------------------------------------
* Both rails step together at 0.2 ns and stay, so the bias filters hold
* their level as they would under a 10 MHz ripple.
vcore   vdd_core  0  pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd})
vpath   vdd_path  0  pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd})

* SSTL_18 strobe at 400 MHz from 50 ohm, 0.6 ns edges
vdqs    dqs_src   0  pulse(0.4 1.4 2n 0.6n 0.6n 0.65n 2.5n)
rdqs    dqs_src   dqs_in 50
cpad    dqs_in    0  1p
vvref   vref_src  0  0.9
rvref   vref_src  vref 100
cvref   vref      0  2p

* The gate opens once the pad has left vref, so the idle level makes no pulse.
vgate   gate_src  0  pwl(0 0 1.5n 0 1.6n {vdd})
rgate   gate_src  dqs_gate 50

vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vp6 p6 0 0
vp7 p7 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0

* ------------------------------------------------------------------
* both paths into the strobe load
* ------------------------------------------------------------------
xplain   dqs_in vref dqs_gate p0 p1 p2 p3 p4 p5 p6 p7 out_plain vdd_core vdd_path 0 strobe_path
xforward dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_forward vdd_core vdd_path 0 strobe_path_forward
cplain   out_plain   0 100f
cforward out_forward 0 100f

.control
let half = supply/2
let index = 0
while index < 8
  let level = supply*(floor(plain_code/2^index) - 2*floor(plain_code/2^(index + 1)))
  alter vp$&index dc = $&level
  let level = supply*(floor(forward_code/2^index) - 2*floor(forward_code/2^(index + 1)))
  alter vs$&index dc = $&level
  let index = index + 1
end

* ------------------------------------------------------------------
* stepped down, nominal, stepped up
* ------------------------------------------------------------------
* Edges of the fourth strobe period after the gate opens.
let delays = vector(18)
let levels = vector(9)
let s = 0
while s < 3
  let level = supply + (s - 1)*delta
  set wave = ( 0 $&supply 0.2e-9 $&supply 0.3e-9 $&level )
  alter @vcore[pwl] = [ $wave ]
  alter @vpath[pwl] = [ $wave ]
  save v(dqs_in) v(out_plain) v(out_forward) v(xplain.slave_in) v(xplain.slave_out) v(xforward.slave_in) v(xforward.slave_out) i(vcore) i(vpath) v(xforward.xslave_bias.drain) v(xforward.bias_slave) v(xforward.bias_n)
  tran 2p 14n 0 2p
  let from = 9.5e-9
  meas tran pad_rise  when v(dqs_in)=0.9 rise=1 td=$&from
  meas tran pad_fall  when v(dqs_in)=0.9 fall=1 td=$&pad_rise
  meas tran p_rise    when v(out_plain)=$&half rise=1 td=$&pad_rise
  meas tran p_fall    when v(out_plain)=$&half fall=1 td=$&pad_fall
  meas tran q_rise    when v(out_forward)=$&half rise=1 td=$&pad_rise
  meas tran q_fall    when v(out_forward)=$&half fall=1 td=$&pad_fall
  meas tran p_in      when v(xplain.slave_in)=$&half rise=1 td=$&pad_rise
  meas tran p_out     when v(xplain.slave_out)=$&half rise=1 td=$&p_in
  meas tran q_in      when v(xforward.slave_in)=$&half rise=1 td=$&pad_rise
  meas tran q_out     when v(xforward.slave_out)=$&half rise=1 td=$&q_in
  let base = 6*s
  let delays[base + 0] = p_rise - pad_rise
  let delays[base + 1] = p_fall - pad_fall
  let delays[base + 2] = p_out - p_in
  let delays[base + 3] = q_rise - pad_rise
  let delays[base + 4] = q_fall - pad_fall
  let delays[base + 5] = q_out - q_in
  meas tran drain_level avg v(xforward.xslave_bias.drain) from=$&from to=14e-9
  meas tran slave_bias_level avg v(xforward.bias_slave) from=$&from to=14e-9
  meas tran foot_bias_level avg v(xforward.bias_n) from=$&from to=14e-9
  let levels[3*s] = drain_level
  let levels[3*s + 1] = slave_bias_level
  let levels[3*s + 2] = foot_bias_level
  destroy all
  let s = s + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
let k = 0
foreach name plain_path_rise_ plain_path_fall_ plain_slave_ forward_path_rise_ forward_path_fall_ forward_slave_
  let delay_ps = 1e12*delays[6 + k]
  let ps_per_mv = 1e12*(delays[12 + k] - delays[k])/(2e3*delta)
  echo $name"delay_ps" = $&delay_ps
  echo $name"ps_per_mv" = $&ps_per_mv
  let k = k + 1
end
let drain_v = levels[3]
let bias_slave_v = levels[4]
let bias_n_v = levels[5]
let bias_slave_step_mv = 1e3*(levels[7] - levels[1])
let drain_step_mv = 1e3*(levels[6] - levels[0])
foreach figure drain_v bias_slave_v bias_n_v bias_slave_step_mv drain_step_mv
  let value = $figure
  echo $figure = $&value
end
quit
.endc

.end
