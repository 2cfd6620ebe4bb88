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
* The second launch is taken, since the first follows power-up. The latch
* and its replica feed the arbiter, so the line delay at which the decision
* flips in place is the delay at code 0 plus the time by which the latch
* led its replica.
.option method=trap
.save v(xjoist.launch) v(xjoist.line_out) v(xjoist.xdetector.qlat) v(xjoist.xdetector.qrep)
.tran 10p 40n 0 10p

.meas tran launch_time when v(xjoist.launch)={vdd/2} rise=1 td=10n
.meas tran line_time   when v(xjoist.line_out)={vdd/2} rise=1 td=10n
.meas tran latch_time  when v(xjoist.xdetector.qlat)={vdd/2} rise=1 td=10n
.meas tran replica_time when v(xjoist.xdetector.qrep)={vdd/2} rise=1 td=10n
.meas tran line_zero_ps param='(line_time-launch_time)*1e12'

* Edges of line_out as ramps from 0 to vdd, for the line's stand-in
.meas tran line_rise_low  when v(xjoist.line_out)={0.2*vdd} rise=1 td=10n
.meas tran line_rise_high when v(xjoist.line_out)={0.8*vdd} rise=1 td=10n
.meas tran launch_fall    when v(xjoist.launch)={vdd/2} fall=1 td=10n
.meas tran line_fall_high when v(xjoist.line_out)={0.8*vdd} fall=1 td=10n
.meas tran line_fall_low  when v(xjoist.line_out)={0.2*vdd} fall=1 td=10n
.meas tran line_rise_ps   param='(line_rise_high-line_rise_low)*1e12/0.6'
.meas tran line_fall_ps   param='(line_fall_low-line_fall_high)*1e12/0.6'
.meas tran flip_margin_ps param='(replica_time-latch_time)*1e12'
.end
