* droop : strobe path through a 50 mV supply droop, both paths
* ------------------------------------------------------------------
* droop.sp : edge delays after a supply droop, with and without stage
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice
.include $ROOT/sim/ripple/comp_stage.spice
.include $ROOT/sim/ripple/strobe_path_comp.spice

.param code   = 9
.param droop  = 50m
.param edge   = 1n
.param start  = 20n
.csparam supply={vdd}
.csparam lock_code={code}
.csparam droop_start={start}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad, reference, gate and codes
* ------------------------------------------------------------------
* Every rail falls by the droop at 20 ns and stays low. The circuit
* starts from its operating point, so no settling time is needed.
vcore   vdd_core  0  pwl(0 {vdd} {start} {vdd} {start + edge} {vdd - droop})
vpath   vdd_path  0  pwl(0 {vdd} {start} {vdd} {start + edge} {vdd - droop})
vcomp   vdd_comp  0  pwl(0 {vdd} {start} {vdd} {start + edge} {vdd - droop})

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

xplain   dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_plain vdd_core vdd_path 0 strobe_path
xcomp    dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_comp vdd_core vdd_path vdd_comp 0 strobe_path_comp
cplain   out_plain 0 100f
ccomp    out_comp  0 100f

.control
let index = 0
while index < 8
  let level = supply*(floor(lock_code/2^index) - 2*floor(lock_code/2^(index + 1)))
  alter vs$&index dc = $&level
  let index = index + 1
end
let stop = droop_start + 900e-9
save v(dqs_in) v(vdd_comp) v(out_plain) v(out_comp) v(xcomp.bias_comp)
tran 5p $&stop 0 5p

* ------------------------------------------------------------------
* rising edges before and after the droop
* ------------------------------------------------------------------
* Every fourth strobe period is timed, from one period before the droop
* to 880 ns after it. Outputs are timed at half the rail of the moment.
let count = 90
let plain = vector(count)
let comp = vector(count)
let k = 0
while k < count
  let from = droop_start - 3.5e-9 + k*10e-9
  meas tran pad_rise when v(dqs_in)=0.9 rise=1 td=$&from
  meas tran rail find v(vdd_comp) at=$&pad_rise
  let half = rail/2
  meas tran p_rise when v(out_plain)=$&half rise=1 td=$&pad_rise
  meas tran c_rise when v(out_comp)=$&half rise=1 td=$&pad_rise
  let plain[k] = 1e12*(p_rise - pad_rise)
  let comp[k] = 1e12*(c_rise - pad_rise)
  let k = k + 1
end

let plain_shift = plain - plain[0]
let comp_shift = comp - comp[0]
let plain_peak_ps = vecmax(plain_shift)
let comp_peak_ps = vecmax(comp_shift)
let comp_low_ps = vecmin(comp_shift)
let plain_end_ps = plain_shift[count - 1]
let comp_end_ps = comp_shift[count - 1]
meas tran bias_rest find v(xcomp.bias_comp) at=$&droop_start
let late = droop_start + 20e-9
meas tran bias_high max v(xcomp.bias_comp) from=$&droop_start to=$&late
meas tran bias_low  min v(xcomp.bias_comp) from=$&late to=$&stop
let bias_kick_mv = 1e3*(bias_high - bias_rest)
let bias_undershoot_mv = 1e3*(bias_low - bias_rest)
foreach figure plain_peak_ps comp_peak_ps comp_low_ps plain_end_ps comp_end_ps bias_kick_mv bias_undershoot_mv
  let value = $figure
  echo $figure = $&value
end
let k = 0
while k < count
  let a = plain_shift[k]
  let b = comp_shift[k]
  let t = 1e9*(k*10e-9 - 3.5e-9)
  echo edge $&k after_ns $&t plain_shift_ps $&a comp_shift_ps $&b
  let k = k + 1
end
quit
.endc

.end
