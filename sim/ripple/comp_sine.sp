* comp_sine : strobe path under a settled 10 MHz supply ripple
* ------------------------------------------------------------------
* comp_sine.sp : path delay under a sinusoidal ripple, both paths
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice
.include $ROOT/sim/ripple/comp_stage.spice
.include $ROOT/sim/ripple/strobe_path_comp.spice

.param code      = 9
.param ripple    = 20m
.param frequency = 10meg
.param settle    = 800n
.csparam supply={vdd}
.csparam lock_code={code}
.csparam settle_time={settle}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad, gate and codes
* ------------------------------------------------------------------
* The ripple runs from zero, and the strobe starts only after 800 ns,
* over five time constants of the bias coupling, so the window sees the
* feed-forward in its steady state.
vcore   vdd_core  0  sin({vdd} {ripple/2} {frequency})
vpath   vdd_path  0  sin({vdd} {ripple/2} {frequency})
vcomp   vdd_comp  0  sin({vdd} {ripple/2} {frequency})

* SSTL_18 strobe at 400 MHz from 50 ohm, 0.6 ns edges
vdqs    dqs_src   0  pulse(0.4 1.4 {settle - 3n} 0.6n 0.6n 0.65n 2.5n)
rdqs    dqs_src   dqs_in 50
cpad    dqs_in    0  1p
vvref   vref_src  0  0.9
rvref   vref_src  vref 100
cvref   vref      0  2p

vgate   gate_src  0  pwl(0 0 {settle - 3.5n} 0 {settle - 3.4n} {vdd})
rgate   gate_src  dqs_gate 50

vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0

xplain   dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_plain vdd_core vdd_path 0 strobe_path
xcomp    dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_comp vdd_core vdd_path vdd_comp 0 strobe_path_comp
cplain   out_plain 0 100f
ccomp    out_comp  0 100f

.control
let half = supply/2
let index = 0
while index < 8
  let level = supply*(floor(lock_code/2^index) - 2*floor(lock_code/2^(index + 1)))
  alter vs$&index dc = $&level
  let index = index + 1
end
let stop = settle_time + 106e-9
save v(dqs_in) v(out_plain) v(out_comp) v(xcomp.bias_comp)
tran 10p $&stop 0 10p

* ------------------------------------------------------------------
* every edge of one ripple period
* ------------------------------------------------------------------
let count = 40
let plain_rise = vector(count)
let plain_fall = vector(count)
let comp_rise = vector(count)
let comp_fall = vector(count)
let k = 0
while k < count
  let from = settle_time + 1e-9 + k*2.5e-9
  meas tran pad_rise when v(dqs_in)=0.9 rise=1 td=$&from
  meas tran pad_fall when v(dqs_in)=0.9 fall=1 td=$&pad_rise
  meas tran p_rise when v(out_plain)=$&half rise=1 td=$&pad_rise
  meas tran p_fall when v(out_plain)=$&half fall=1 td=$&pad_fall
  meas tran c_rise when v(out_comp)=$&half rise=1 td=$&pad_rise
  meas tran c_fall when v(out_comp)=$&half fall=1 td=$&pad_fall
  let plain_rise[k] = 1e12*(p_rise - pad_rise)
  let plain_fall[k] = 1e12*(p_fall - pad_fall)
  let comp_rise[k] = 1e12*(c_rise - pad_rise)
  let comp_fall[k] = 1e12*(c_fall - pad_fall)
  let k = k + 1
end
let plain_rise_pp_ps = vecmax(plain_rise) - vecmin(plain_rise)
let plain_fall_pp_ps = vecmax(plain_fall) - vecmin(plain_fall)
let comp_rise_pp_ps = vecmax(comp_rise) - vecmin(comp_rise)
let comp_fall_pp_ps = vecmax(comp_fall) - vecmin(comp_fall)
let window_start = settle_time
meas tran bias_high max v(xcomp.bias_comp) from=$&window_start to=$&stop
meas tran bias_low  min v(xcomp.bias_comp) from=$&window_start to=$&stop
let bias_comp_pp_mv = 1e3*(bias_high - bias_low)
foreach figure plain_rise_pp_ps plain_fall_pp_ps comp_rise_pp_ps comp_fall_pp_ps bias_comp_pp_mv
  let value = $figure
  echo $figure = $&value
end
let k = 0
while k < count
  let a = plain_rise[k]
  let b = comp_rise[k]
  let c = plain_fall[k]
  let d = comp_fall[k]
  echo edge $&k plain_rise_ps $&a comp_rise_ps $&b plain_fall_ps $&c comp_fall_ps $&d
  let k = k + 1
end
quit
.endc

.end
