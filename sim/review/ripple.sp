* ripple : fed-forward strobe path under a 10 MHz supply ripple
* ------------------------------------------------------------------
* ripple.sp : strobe path delay under a sinusoidal supply ripple
* ------------------------------------------------------------------

.include $ROOT/sim/review/quiet_cells_sized.spice
.include $ROOT/sim/ripple/quiet_bias.spice
.include $ROOT/sim/ripple/slave_bias.spice
.include $ROOT/sim/ripple/strobe_path_forward.spice

.param code      = 14
.param ripple    = 20m
.param frequency = 10meg
.param stop      = 250n
.csparam supply={vdd}
.csparam forward_code={code}
.csparam stop_time={stop}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad, gate and codes
* ------------------------------------------------------------------
* Ripple is peak to peak and starts at zero phase, with the window
* taken after 150 ns so the coupling filters have let go of the start.
vcore   vdd_core  0  sin({vdd} {ripple/2} {frequency})
vpath   vdd_path  0  sin({vdd} {ripple/2} {frequency})

* SSTL_18 strobe at 400 MHz from 50 ohm, 0.6 ns edges
vdqs    dqs_src   0  pulse(0.4 1.4 2n 0.6n 0.6n 0.65n 2.5n)
rdqs    dqs_src   dqs_in 50
cpad    dqs_in    0  1p
vvref   vref_src  0  0.9
rvref   vref_src  vref 100
cvref   vref      0  2p

vgate   gate_src  0  pwl(0 0 1.5n 0 1.6n {vdd})
rgate   gate_src  dqs_gate 50

vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0

xforward dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_forward vdd_core vdd_path 0 strobe_path_forward
cforward out_forward 0 100f

.control
let half = supply/2
let index = 0
while index < 8
  let level = supply*(floor(forward_code/2^index) - 2*floor(forward_code/2^(index + 1)))
  alter vs$&index dc = $&level
  let index = index + 1
end
save v(dqs_in) v(out_forward) v(xforward.bias_slave) v(xforward.bias_n) v(xforward.xslave_bias.drain)
tran 4p $&stop_time 0 4p

* ------------------------------------------------------------------
* every edge in the window
* ------------------------------------------------------------------
let count = 38
let rise = vector(count)
let fall = vector(count)
let k = 0
while k < count
  let from = 150e-9 + k*2.5e-9
  meas tran pad_rise when v(dqs_in)=0.9 rise=1 td=$&from
  meas tran pad_fall when v(dqs_in)=0.9 fall=1 td=$&pad_rise
  meas tran out_rise when v(out_forward)=$&half rise=1 td=$&pad_rise
  meas tran out_fall when v(out_forward)=$&half fall=1 td=$&pad_fall
  let rise[k] = 1e12*(out_rise - pad_rise)
  let fall[k] = 1e12*(out_fall - pad_fall)
  let k = k + 1
end
let rise_pp_ps = vecmax(rise) - vecmin(rise)
let fall_pp_ps = vecmax(fall) - vecmin(fall)
let rise_mean_ps = mean(rise)
let fall_mean_ps = mean(fall)
meas tran slave_high max v(xforward.bias_slave) from=150e-9 to=$&stop_time
meas tran slave_low  min v(xforward.bias_slave) from=150e-9 to=$&stop_time
meas tran foot_mean  avg v(xforward.bias_n) from=150e-9 to=$&stop_time
meas tran slave_mean avg v(xforward.bias_slave) from=150e-9 to=$&stop_time
let bias_slave_pp_mv = 1e3*(slave_high - slave_low)
let bias_slave_offset_mv = 1e3*(slave_mean - foot_mean)
foreach figure rise_pp_ps fall_pp_ps rise_mean_ps fall_mean_ps bias_slave_pp_mv bias_slave_offset_mv
  let value = $figure
  echo $figure = $&value
end
let k = 0
while k < count
  let t_ns = 150 + 2.5*k
  let r = rise[k]
  let f = fall[k]
  echo edge_ns $&t_ns rise_ps $&r fall_ps $&f
  let k = k + 1
end
quit
.endc

.end
