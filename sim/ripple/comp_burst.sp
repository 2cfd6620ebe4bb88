* comp_burst : burst history of the compensation stage
* ------------------------------------------------------------------
* comp_burst.sp : stage delay through BL8 bursts against rest
* ------------------------------------------------------------------

.include $ROOT/sim/ripple/comp_stage.spice

.param spacing = 50n
.csparam supply={vdd}
.csparam spacing_time={spacing}

.option method=trap

* ------------------------------------------------------------------
* supply and BL8 bursts
* ------------------------------------------------------------------
* Six bursts of four 400 MHz periods, starting 50 ns apart, as dcc_toggle
* gives them. The first follows rest from the operating point, which is
* the lone edge. The sources are stacked in series, one a burst.
vsupply vdd 0 {vdd}
vburst0 b1 0  pulse(0 {vdd} {5n}             60p 60p 1.19n 2.5n 4)
vburst1 b2 b1 pulse(0 {vdd} {5n + spacing}   60p 60p 1.19n 2.5n 4)
vburst2 b3 b2 pulse(0 {vdd} {5n + 2*spacing} 60p 60p 1.19n 2.5n 4)
vburst3 b4 b3 pulse(0 {vdd} {5n + 3*spacing} 60p 60p 1.19n 2.5n 4)
vburst4 b5 b4 pulse(0 {vdd} {5n + 4*spacing} 60p 60p 1.19n 2.5n 4)
vburst5 b6 b5 pulse(0 {vdd} {5n + 5*spacing} 60p 60p 1.19n 2.5n 4)
rtrain  b6 train 50

* ---------------------------------------------------------------- driver
* An inverter of the strength of the dcc_toggle output
xdrive_p drive train vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_n drive train 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdrive   drive 0 2f

* ---------------------------------------------------------------- stage
xbias    vdd bias_comp 0 comp_bias_dev
xstage   drive stage_out vdd bias_comp 0 comp_stage_dev
cstage   stage_out 0 2f
xbuffer  stage_out dqs_out vdd 0 strobe_buffer
cload    dqs_out 0 100f

.control
let half = supply/2
let stop = 5e-9 + 5*spacing_time + 15e-9
save v(drive) v(stage_out) v(bias_comp)
tran 2p $&stop 0 4p

* ------------------------------------------------------------------
* every edge of every burst
* ------------------------------------------------------------------
* drive falls on the pulse's rising edge, so stage_out falls as well.
let count = 24
let fall = vector(count)
let rise = vector(count)
let k = 0
while k < count
  let from = 4.9e-9 + floor(k/4)*spacing_time + (k - 4*floor(k/4))*2.5e-9
  meas tran in_fall  when v(drive)=$&half fall=1 td=$&from
  meas tran out_fall when v(stage_out)=$&half fall=1 td=$&in_fall
  meas tran in_rise  when v(drive)=$&half rise=1 td=$&in_fall
  meas tran out_rise when v(stage_out)=$&half rise=1 td=$&in_rise
  let fall[k] = 1e12*(out_fall - in_fall)
  let rise[k] = 1e12*(out_rise - in_rise)
  let k = k + 1
end
let lone_fall_ps = fall[0]
let lone_rise_ps = rise[0]
let fall_history_ps = vecmax(fall - lone_fall_ps)
let rise_history_ps = vecmax(rise - lone_rise_ps)
let fall_history_low_ps = vecmin(fall - lone_fall_ps)
let rise_history_low_ps = vecmin(rise - lone_rise_ps)
meas tran bias_rest find v(bias_comp) at=4e-9
meas tran bias_high max v(bias_comp) from=5e-9 to=$&stop
meas tran bias_low  min v(bias_comp) from=5e-9 to=$&stop
let before_last = 4.5e-9 + 5*spacing_time
meas tran bias_before_last find v(bias_comp) at=$&before_last
let bias_rise_mv = 1e3*(bias_high - bias_rest)
let bias_fall_mv = 1e3*(bias_low - bias_rest)
let bias_carried_mv = 1e3*(bias_before_last - bias_rest)
foreach figure lone_fall_ps lone_rise_ps fall_history_ps fall_history_low_ps rise_history_ps rise_history_low_ps bias_rise_mv bias_fall_mv bias_carried_mv
  let value = $figure
  echo $figure = $&value
end
let k = 0
while k < count
  let f = fall[k]
  let r = rise[k]
  echo edge $&k fall_ps $&f rise_ps $&r
  let k = k + 1
end
quit
.endc

.end
