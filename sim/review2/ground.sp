* ground : strobe path under a step of the die ground, both paths
* ------------------------------------------------------------------
* ground.sp : static sensitivity to ground bounce with the stage
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice
.include $ROOT/sim/ripple/comp_stage.spice
.include $ROOT/sim/ripple/strobe_path_comp.spice

.param code   = 9
.param step   = 10m
.csparam supply={vdd}
.csparam delta={step}
.csparam lock_code={code}

.option method=trap

* ------------------------------------------------------------------
* supplies, die ground, pad, reference, gate and codes
* ------------------------------------------------------------------
* The rails hold against the board and the die ground steps at 0.2 ns,
* so vdd less vss falls by the step while the pad and vref stay on the
* board ground.
vcore   vdd_core  0  {vdd}
vpath   vdd_path  0  {vdd}
vcomp   vdd_comp  0  {vdd}
vground vss_die   0  pwl(0 0 0.2n 0 0.3n 0)

vdqs    dqs_src   0  pulse(0.4 1.4 2n 0.6n 0.6n 0.65n 2.5n)
rdqs    dqs_src   dqs_in 50
cpad    dqs_in    0  1p
vvref   vref_src  0  0.9
rvref   vref_src  vref 100
cvref   vref      0  2p

vgate   gate_src  vss_die  pwl(0 0 1.5n 0 1.6n {vdd})
rgate   gate_src  dqs_gate 50

vs0 s0 vss_die 0
vs1 s1 vss_die 0
vs2 s2 vss_die 0
vs3 s3 vss_die 0
vs4 s4 vss_die 0
vs5 s5 vss_die 0
vs6 s6 vss_die 0
vs7 s7 vss_die 0

* ------------------------------------------------------------------
* both paths into the strobe load
* ------------------------------------------------------------------
xplain   dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_plain vdd_core vdd_path vss_die strobe_path
xcomp    dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_comp vdd_core vdd_path vdd_comp vss_die strobe_path_comp
cplain   out_plain vss_die 100f
ccomp    out_comp  vss_die 100f

.control
let index = 0
while index < 8
  let level = supply*(floor(lock_code/2^index) - 2*floor(lock_code/2^(index + 1)))
  alter vs$&index dc = $&level
  let index = index + 1
end

* ------------------------------------------------------------------
* ground stepped down, nominal, stepped up
* ------------------------------------------------------------------
* Outputs are timed at half the supply above the stepped ground.
let delays = vector(12)
let levels = vector(3)
let s = 0
while s < 3
  let bounce = (s - 1)*delta
  set wave = ( 0 0 0.2e-9 0 0.3e-9 $&bounce )
  alter @vground[pwl] = [ $wave ]
  save v(dqs_in) v(out_plain) v(out_comp) v(vss_die) v(xcomp.bias_comp)
  tran 2p 14n 0 2p
  let half = supply/2 + bounce
  let from = 9.5e-9
  meas tran pad_rise  when v(dqs_in)=0.9 rise=1 td=$&from
  meas tran pad_fall  when v(dqs_in)=0.9 fall=1 td=$&pad_rise
  meas tran p_rise    when v(out_plain)=$&half rise=1 td=$&pad_rise
  meas tran p_fall    when v(out_plain)=$&half fall=1 td=$&pad_fall
  meas tran c_rise    when v(out_comp)=$&half rise=1 td=$&pad_rise
  meas tran c_fall    when v(out_comp)=$&half fall=1 td=$&pad_fall
  meas tran bias_level avg v(xcomp.bias_comp) from=7e-9 to=14e-9
  let base = 4*s
  let delays[base + 0] = p_rise - pad_rise
  let delays[base + 1] = p_fall - pad_fall
  let delays[base + 2] = c_rise - pad_rise
  let delays[base + 3] = c_fall - pad_fall
  let levels[s] = bias_level
  destroy all
  let s = s + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
* A positive figure is a later edge for a higher die ground.
let k = 0
foreach name plain_path_rise_ plain_path_fall_ comp_path_rise_ comp_path_fall_
  let delay_ps = 1e12*delays[4 + k]
  let ps_per_mv = 1e12*(delays[8 + k] - delays[k])/(2e3*delta)
  echo $name"delay_ps" = $&delay_ps
  echo $name"ps_per_mv" = $&ps_per_mv
  let k = k + 1
end
let bias_comp_to_ground_mv = 1e3*(levels[2] - levels[0])
echo bias_comp_to_ground_mv = $&bias_comp_to_ground_mv
quit
.endc

.end
