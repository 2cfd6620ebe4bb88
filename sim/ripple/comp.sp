* comp : strobe path supply step, plain and with the compensation stage
* ------------------------------------------------------------------
* comp.sp : static supply sensitivity with the compensation stage
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/sim/ripple/strobe_path_plain.spice
.include $ROOT/sim/ripple/comp_stage.spice
.include $ROOT/sim/ripple/strobe_path_comp.spice

.param code   = 9
.param source = 18
.param step   = 10m
.param stop   = 14n
.csparam supply={vdd}
.csparam delta={step}
.csparam lock_code={code}
.csparam stop_time={stop}
.csparam sstl={source}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad, reference, gate and codes
* ------------------------------------------------------------------
* Every rail steps at 0.2 ns and stays, and the edges are taken 7 to
* 13 ns later, well inside the coupling time constant of the bias.
vcore   vdd_core  0  pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd})
vpath   vdd_path  0  pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd})
vcomp   vdd_comp  0  pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd})

* SSTL_18 (0.4 to 1.4 V, vref 0.9 V) or SSTL_15 (0.35 to 1.15 V, vref
* 0.75 V) strobe at 400 MHz from 50 ohm, 0.6 ns edges
vdqs    dqs_src   0  pulse({source == 18 ? 0.4 : 0.35} {source == 18 ? 1.4 : 1.15} 2n 0.6n 0.6n 0.65n 2.5n)
rdqs    dqs_src   dqs_in 50
cpad    dqs_in    0  1p
vvref   vref_src  0  {source == 18 ? 0.9 : 0.75}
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

* ------------------------------------------------------------------
* both paths into the strobe load
* ------------------------------------------------------------------
xplain   dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_plain vdd_core vdd_path 0 strobe_path_plain
xcomp    dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_comp vdd_core vdd_path vdd_comp 0 strobe_path_comp
cplain   out_plain 0 100f
ccomp    out_comp  0 100f

.control
let half = supply/2
let threshold = 0.9
if sstl = 15
  let threshold = 0.75
end
let index = 0
while index < 8
  let level = supply*(floor(lock_code/2^index) - 2*floor(lock_code/2^(index + 1)))
  alter vs$&index dc = $&level
  let index = index + 1
end

* ------------------------------------------------------------------
* stepped down, nominal, stepped up
* ------------------------------------------------------------------
let delays = vector(18)
let extra = vector(9)
let counts = vector(6)
let s = 0
while s < 3
  let level = supply + (s - 1)*delta
  set wave = ( 0 $&supply 0.2e-9 $&supply 0.3e-9 $&level )
  alter @vcore[pwl] = [ $wave ]
  alter @vpath[pwl] = [ $wave ]
  alter @vcomp[pwl] = [ $wave ]
  save v(dqs_in) v(out_plain) v(out_comp) v(xcomp.toggle_out) v(xcomp.comp_out) v(xcomp.bias_comp) v(xcomp.xcomp_bias.xleaf.drain) v(xcomp.xcomp_bias.xleaf.bias_dc) i(vcomp)
  tran 2p $&stop_time 0 2p
  let from = 9.5e-9
  meas tran pad_rise  when v(dqs_in)=$&threshold rise=1 td=$&from
  meas tran pad_fall  when v(dqs_in)=$&threshold fall=1 td=$&pad_rise
  meas tran p_rise    when v(out_plain)=$&half rise=1 td=$&pad_rise
  meas tran p_fall    when v(out_plain)=$&half fall=1 td=$&pad_fall
  meas tran c_rise    when v(out_comp)=$&half rise=1 td=$&pad_rise
  meas tran c_fall    when v(out_comp)=$&half fall=1 td=$&pad_fall
  meas tran t_rise    when v(xcomp.toggle_out)=$&half rise=1 td=$&pad_rise
  meas tran t_fall    when v(xcomp.toggle_out)=$&half fall=1 td=$&pad_fall
  meas tran s_rise    when v(xcomp.comp_out)=$&half rise=1 td=$&t_rise
  meas tran s_fall    when v(xcomp.comp_out)=$&half fall=1 td=$&t_fall
  let base = 6*s
  let delays[base + 0] = p_rise - pad_rise
  let delays[base + 1] = p_fall - pad_fall
  let delays[base + 2] = c_rise - pad_rise
  let delays[base + 3] = c_fall - pad_fall
  let delays[base + 4] = s_rise - t_rise
  let delays[base + 5] = s_fall - t_fall

* ---------------------------------------------------------------- nominal only
* Figures go into vectors made before the first run, since destroy
* clears every vector of the run's own plot.
  if s = 1
    meas tran drain_start find v(xcomp.xcomp_bias.xleaf.drain) at=0.1e-9
    meas tran bias_start  find v(xcomp.bias_comp) at=0.1e-9
    meas tran dc_start    find v(xcomp.xcomp_bias.xleaf.bias_dc) at=0.1e-9
    meas tran comp_current avg i(vcomp) from=4e-9 to=14e-9
    meas tran rise_1 when v(out_comp)=$&half rise=1 td=4e-9
    meas tran fall_1 when v(out_comp)=$&half fall=1 td=$&rise_1
    meas tran rise_2 when v(out_comp)=$&half rise=1 td=$&fall_1
    meas tran fall_2 when v(out_comp)=$&half fall=1 td=$&rise_2
    meas tran rise_3 when v(out_comp)=$&half rise=1 td=$&fall_2
    let phases = vector(4)
    let phases[0] = fall_1 - rise_1
    let phases[1] = rise_2 - fall_1
    let phases[2] = fall_2 - rise_2
    let phases[3] = rise_3 - fall_2
    let extra[0] = drain_start
    let extra[1] = bias_start
    let extra[2] = dc_start
    let extra[3] = -1e6*supply*comp_current
    let extra[4] = 100*(phases[0] + phases[2])/(rise_3 - rise_1)
    let extra[5] = 1e12*vecmin(phases)
  end
  meas tran bias_level avg v(xcomp.bias_comp) from=7e-9 to=14e-9
  let extra[6 + s] = bias_level

* ---------------------------------------------------------------- edges after the step
* Rising edges of both outputs are counted from 3 ns to the end, so a
* starved stage shows as edges missing against the plain path.
  let late = time ge 3e-9
  let points = length(time)
  let plain_high = (v(out_plain) gt half)*late
  let comp_high = (v(out_comp) gt half)*late
  let plain_step = plain_high[1,points - 1] - plain_high[0,points - 2]
  let comp_step = comp_high[1,points - 1] - comp_high[0,points - 2]
  let counts[2*s] = mean(plain_step gt 0.5)*(points - 1)
  let counts[2*s + 1] = mean(comp_step gt 0.5)*(points - 1)
  destroy all
  let s = s + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
let k = 0
foreach name plain_path_rise_ plain_path_fall_ comp_path_rise_ comp_path_fall_ stage_rise_ stage_fall_
  let delay_ps = 1e12*delays[6 + k]
  let ps_per_mv = 1e12*(delays[12 + k] - delays[k])/(2e3*delta)
  echo $name"delay_ps" = $&delay_ps
  echo $name"ps_per_mv" = $&ps_per_mv
  let k = k + 1
end
let drain_v = extra[0]
let bias_comp_v = extra[1]
let bias_dc_v = extra[2]
let stage_power_uw = extra[3]
let duty_percent = extra[4]
let shortest_ps = extra[5]
let bias_comp_step_mv = 1e3*(extra[8] - extra[6])

* ---------------------------------------------------------------- shifts and edges by sign
let k = 0
foreach name plain_path_rise_ plain_path_fall_ comp_path_rise_ comp_path_fall_ stage_rise_ stage_fall_
  let up_ps = 1e12*(delays[12 + k] - delays[6 + k])
  let down_ps = 1e12*(delays[k] - delays[6 + k])
  echo $name"up_ps" = $&up_ps
  echo $name"down_ps" = $&down_ps
  let k = k + 1
end
let edges_lost_down = counts[0] - counts[1]
let edges_lost_nominal = counts[2] - counts[3]
let edges_lost_up = counts[4] - counts[5]
let plain_edges_up = counts[4]
foreach figure edges_lost_down edges_lost_nominal edges_lost_up plain_edges_up
  let value = $figure
  echo $figure = $&value
end
foreach figure drain_v bias_comp_v bias_dc_v bias_comp_step_mv duty_percent shortest_ps stage_power_uw
  let value = $figure
  echo $figure = $&value
end
quit
.endc

.end
