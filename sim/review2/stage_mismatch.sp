* stage_mismatch : compensation stage against the bare buffer, per sample
* ------------------------------------------------------------------
* stage_mismatch.sp : duty, skew and gain of the stage per sample
* ------------------------------------------------------------------

.include $ROOT/sim/ripple/comp_stage.spice

.param step = 10m
.csparam supply={vdd}
.csparam delta={step}

.option method=trap

* ------------------------------------------------------------------
* supply and 400 MHz train
* ------------------------------------------------------------------
* The supply steps at 0.2 ns and stays, and the edges are taken 7 to
* 13 ns later, inside the coupling time constant of the bias.
vsupply vdd   0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd})
vtrain  train_src 0 pulse(0 {vdd} 2n 60p 60p 1.19n 2.5n)
rtrain  train_src train 50

* ---------------------------------------------------------------- with the stage
* Each chain has its own driver of the strength of the dcc_toggle
* output, so both see the same mismatch of driver and buffer.
xdrive_pa drive_a train vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_na drive_a train 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdrive_a  drive_a 0 2f
xbias     vdd bias_comp 0 comp_bias_dev
xstage    drive_a stage_out vdd bias_comp 0 comp_stage_dev
cstage    stage_out 0 2f
xbuffer_a stage_out out_stage vdd 0 strobe_buffer
cload_a   out_stage 0 100f

* ---------------------------------------------------------------- without
xdrive_pb drive_b train vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_nb drive_b train 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdrive_b  drive_b 0 4f
xbuffer_b drive_b out_bare vdd 0 strobe_buffer
cload_b   out_bare 0 100f

.control
let half = supply/2
let delays = vector(12)
let extra = vector(8)
let s = 0
while s < 3
  let level = supply + (s - 1)*delta
  set wave = ( 0 $&supply 0.2e-9 $&supply 0.3e-9 $&level )
  alter @vsupply[pwl] = [ $wave ]
  save v(train) v(drive_a) v(out_stage) v(out_bare) v(bias_comp) v(xbias.xleaf.drain)
  tran 2p 14n 0 2p

* ---------------------------------------------------------------- delays
* Edges are timed from the train itself, so each chain carries the skew
* of its own driver, buffer and, in chain a, the stage.
  meas tran in_rise   when v(train)=$&half rise=1 td=9.4e-9
  meas tran in_fall   when v(train)=$&half fall=1 td=$&in_rise
  meas tran a_fall    when v(out_stage)=$&half fall=1 td=$&in_rise
  meas tran a_rise    when v(out_stage)=$&half rise=1 td=$&in_fall
  meas tran b_fall    when v(out_bare)=$&half fall=1 td=$&in_rise
  meas tran b_rise    when v(out_bare)=$&half rise=1 td=$&in_fall
  let base = 4*s
  let delays[base + 0] = a_fall - in_rise
  let delays[base + 1] = a_rise - in_fall
  let delays[base + 2] = b_fall - in_rise
  let delays[base + 3] = b_rise - in_fall

  if s = 1
    meas tran drain_start find v(xbias.xleaf.drain) at=0.1e-9
    meas tran bias_start  find v(bias_comp) at=0.1e-9
    let extra[0] = drain_start
    let extra[1] = bias_start
  end
  meas tran bias_level avg v(bias_comp) from=7e-9 to=14e-9
  let extra[2 + s] = bias_level
  destroy all
  let s = s + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
* The output edge of chain a that follows the rising train edge falls,
* so a positive skew lengthens the low phase at 400 MHz.
let stage_fall_ps   = 1e12*delays[4]
let stage_rise_ps   = 1e12*delays[5]
let bare_fall_ps    = 1e12*delays[6]
let bare_rise_ps    = 1e12*delays[7]
let stage_skew_ps   = stage_rise_ps - stage_fall_ps
let bare_skew_ps    = bare_rise_ps - bare_fall_ps
let added_skew_ps   = stage_skew_ps - bare_skew_ps
let stage_duty_percent = 50 + 100*(stage_fall_ps - stage_rise_ps)/2500
let bare_duty_percent  = 50 + 100*(bare_fall_ps - bare_rise_ps)/2500
let stage_fall_ps_per_mv = 1e12*(delays[8] - delays[0])/(2e3*delta)
let stage_rise_ps_per_mv = 1e12*(delays[9] - delays[1])/(2e3*delta)
let bare_fall_ps_per_mv  = 1e12*(delays[10] - delays[2])/(2e3*delta)
let bare_rise_ps_per_mv  = 1e12*(delays[11] - delays[3])/(2e3*delta)
let drain_v = extra[0]
let bias_comp_v = extra[1]
let bias_comp_step_mv = 1e3*(extra[4] - extra[2])
foreach figure stage_fall_ps stage_rise_ps bare_fall_ps bare_rise_ps stage_skew_ps bare_skew_ps added_skew_ps stage_duty_percent bare_duty_percent stage_fall_ps_per_mv stage_rise_ps_per_mv bare_fall_ps_per_mv bare_rise_ps_per_mv drain_v bias_comp_v bias_comp_step_mv
  let value = $figure
  echo $figure = $&value
end
quit
.endc

.end
