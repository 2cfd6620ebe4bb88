* line_carry : master line in place on both sides of its coarse carries
* ------------------------------------------------------------------
* line_carry.sp : master line in place at the coarse carries
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/master_line.spice
.include $ROOT/spice/strobe_path.spice
.include $ROOT/spice/joist_analog.spice

.option method=trap
.csparam supply={vdd}

* ------------------------------------------------------------------
* reference, idle strobe and code bits
* ------------------------------------------------------------------

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

vdd       vdd       0  {vdd}
vdd_bench vdd_bench 0  {vdd}
vref_src  ref_src   0  pulse(0 {vdd} 0 30p 30p 1.22n 2.5n)
rref_src  ref_src   ref_drive  50
xref_buf1 ref_drive ref_mid  vdd_bench 0 bench_inverter
xref_buf2 ref_mid   ref      vdd_bench 0 bench_inverter

vdqs   dqs_src  0  0.4
rdqs   dqs_src  dqs_in  50
vvref  vref     0  0.9
vgate  dqs_gate 0  0

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0

xjoist ref dqs_in vref dqs_gate dqs_out ref8 decision
+      code0 code1 code2 code3 code4 code5 code6 code7 0 0 0 0 0 0 0 0 vdd 0 joist_analog
cdqs_load dqs_out 0 100f

.save v(xjoist.launch) v(xjoist.line_out)
+     v(xjoist.xmaster.tap1) v(xjoist.xmaster.tap2) v(xjoist.xmaster.tap3)

* ------------------------------------------------------------------
* last code before each carry into bits 4, 5 and 6, and the carry code
* ------------------------------------------------------------------

* Each run takes the first launch after 10 ns, as the loop bench's line in
* place does, and stops once line_out is past 0.8 of the supply. The line
* delay is given cell by cell too, since the first cell is driven by the
* launch and the last one carries the detector and its route.
.control
let half = supply/2
let low  = supply*0.2
let high = supply*0.8
foreach code 15 16 31 32 47 48
  let k = 0
  while k < 8
    let level = supply*(floor($code/2^k) - 2*floor($code/2^(k+1)))
    alter vcode$&k dc = $&level
    let k = k + 1
  end
  delete all
  stop when time > 10n when v(xjoist.launch) < $&low
  tran 10p 40n 0 10p
  delete all
  stop when v(xjoist.launch) > $&half
  resume
  delete all
  stop when v(xjoist.line_out) > $&high
  resume
  let launch_s = -1
  let line_s = -1
  let tap1_s = -1
  let tap2_s = -1
  let tap3_s = -1
  meas tran launch_s when v(xjoist.launch)=$&half rise=1 td=10n
  meas tran line_s when v(xjoist.line_out)=$&half rise=1 td=$&launch_s
  meas tran tap1_s when v(xjoist.xmaster.tap1)=$&half rise=1 td=$&launch_s
  meas tran tap2_s when v(xjoist.xmaster.tap2)=$&half rise=1 td=$&launch_s
  meas tran tap3_s when v(xjoist.xmaster.tap3)=$&half rise=1 td=$&launch_s
  let line_ps  = (line_s - launch_s)*1e12
  let cell1_ps = (tap1_s - launch_s)*1e12
  let cell2_ps = (tap2_s - tap1_s)*1e12
  let cell3_ps = (tap3_s - tap2_s)*1e12
  let cell4_ps = (line_s - tap3_s)*1e12
  echo c{$code}_line_ps = $&line_ps
  echo c{$code}_cell1_ps = $&cell1_ps
  echo c{$code}_cell2_ps = $&cell2_ps
  echo c{$code}_cell3_ps = $&cell3_ps
  echo c{$code}_cell4_ps = $&cell4_ps
  destroy all
end
.endc

.end
