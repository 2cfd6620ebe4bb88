* line_end : master line in place at code 0, launched by the detector
* ------------------------------------------------------------------
* line_end.sp : master line delay in place, code 0
* ------------------------------------------------------------------

* ---------------------------------------------------------------- supply and reference
vdd       vdd       0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vref_src  ref_src   0 pulse(0 {vdd} 0 30p 30p 1.22n 2.5n)
rref_src  ref_src   ref_drive 50
xref_buf1 ref_drive ref_mid vdd_bench 0 bench_inverter
xref_buf2 ref_mid   ref     vdd_bench 0 bench_inverter

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* ---------------------------------------------------------------- strobe idle, codes 0
vdqs  dqs_src 0 0.4
rdqs  dqs_src dqs_in 50
vvref vref    0 0.9
vgate dqs_gate 0 0

xjoist ref dqs_in vref dqs_gate dqs_out ref8 decision
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 joist_analog
cdqs_load dqs_out 0 100f

* ---------------------------------------------------------------- analysis
* The first launch after 10 ns is taken, since the divider's first cycles
* follow power-up, and every edge is found after that launch's own edge.
* A line that outlasts the launch never sets the latch, so the latch
* measures may fail and the flip margin is then left unprinted.
.option method=trap
.csparam supply={vdd}
.save v(vdd) v(xjoist.launch) v(xjoist.line_out) v(xjoist.xdetector.qlat) v(xjoist.xdetector.qrep)

.control
* The run stops once line_out has fallen after that launch. The breakpoints
* go in turn, so a launch already high at 10 ns is not taken.
let edge_low = supply*0.2
let edge_half = supply/2
let line_gone = supply*0.1
stop when time > 10n when v(xjoist.launch) < $&edge_low
tran 10p 40n 0 10p
delete all
stop when v(xjoist.launch) > $&edge_half
resume
delete all
stop when v(xjoist.line_out) > $&edge_half
resume
delete all
stop when v(xjoist.line_out) < $&line_gone when v(xjoist.launch) < $&edge_low
resume

let half = mean(v(vdd))/2
let low  = mean(v(vdd))*0.2
let high = mean(v(vdd))*0.8

meas tran launch_time when v(xjoist.launch)=$&half rise=1 td=10n
meas tran launch_fall when v(xjoist.launch)=$&half fall=1 td=$&launch_time
meas tran line_time   when v(xjoist.line_out)=$&half rise=1 td=$&launch_time
let line_zero_ps = (line_time-launch_time)*1e12

* edges of line_out as ramps from 0 to vdd, for the line's stand-in
meas tran line_rise_low  when v(xjoist.line_out)=$&low rise=1 td=$&launch_time
meas tran line_rise_high when v(xjoist.line_out)=$&high rise=1 td=$&launch_time
meas tran line_fall_high when v(xjoist.line_out)=$&high fall=1 td=$&launch_fall
meas tran line_fall_low  when v(xjoist.line_out)=$&low fall=1 td=$&launch_fall
let line_rise_ps = (line_rise_high-line_rise_low)*1e12/0.6
let line_fall_ps = (line_fall_low-line_fall_high)*1e12/0.6
print line_zero_ps line_rise_ps line_fall_ps

* The latch and its replica feed the arbiter, so the line delay at which
* the decision flips in place is the delay at code 0 plus the time by
* which the latch led its replica.
let latch_time = -1
let replica_time = -1
meas tran latch_time   when v(xjoist.xdetector.qlat)=$&half rise=1 td=$&launch_time
meas tran replica_time when v(xjoist.xdetector.qrep)=$&half rise=1 td=$&launch_time
if latch_time > 0
  if replica_time > 0
    let flip_margin_ps = (replica_time-latch_time)*1e12
    print flip_margin_ps
  end
end
quit
.endc
.end
