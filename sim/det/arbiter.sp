detector arbiter resolution with its inputs 1 ps apart
* ------------------------------------------------------------------
* arbiter.sp : arbiter resolution against the sample clock
* ------------------------------------------------------------------

.param tper = 2.5n
.param tsrc = 3n

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vbench vbench 0  {vdd}

* ------------------------------------------------------------------
* ref: on-chip CMOS clock at 400 MHz
* ------------------------------------------------------------------
Vclk   clk    0  PULSE(0 {vdd} 0.5n 50p 50p {tper/2-50p} {tper})
XC1p   clkb   clk   vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1n   clkb   clk   0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2p   ref    clkb  vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2n   ref    clkb  0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cref   ref    0  4f

* ------------------------------------------------------------------
* line output stand-in: one pulse a controller cycle, CMOS edges, line end load
* ------------------------------------------------------------------
Vline  lsrc   0  PULSE(0 {vdd} {tsrc} 50p 50p {2*tper} {8*tper})
XL1p   lsrcb  lsrc  vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1n   lsrcb  lsrc  0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2p   line_out lsrcb vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2n   line_out lsrcb 0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Croute line_out 0  10f
Xline_load line_out 0 vbench 0 cell_load

* ------------------------------------------------------------------
* divider and detector, loaded as placed
* ------------------------------------------------------------------
Xdiv   ref  ref8  vdd  0  tspc_div8
Xdet   ref  ref8  line_out  launch  decision  replica  vdd  0  detector
Xlaunch_load  launch  0 vbench 0 cell_load
Xreplica_load replica 0 vbench 0 cell_load
Claunch  launch  0  10f
Creplica replica 0  10f
Cctl   decision 0  3f
Cctl8  ref8     0  5f

* ------------------------------------------------------------------
* runs
* ------------------------------------------------------------------
.csparam tper = {tper}
.option method=trap
.control

* calibration: second launch and line driver delay, as the offset deck
tran 5p 70n 0 50p
let half = mean(v(vdd)) / 2
meas tran launch2 when v(launch)=$&half rise=2
meas tran launch3 when v(launch)=$&half rise=3
meas tran driver when v(line_out)=$&half rise=1
let cycle_error = abs(launch3 - launch2 - 8 * tper)
if cycle_error gt tper / 4
  echo "error: launch is not once every eight ref cycles"
  quit 1
end
let zero = launch2 + tper - (driver - 3n)
* ngspice stopped with a time step too small at an end time off the
* 10 ps grid, so the end time is rounded up to it
let stop = ceil((launch2 + tper + 3n) / 10p) * 10p
let read = launch2 + tper + 2.5n
let from = launch2 + tper / 2
set v_half = "$&half"
set t_zero = "$&zero"
set t_stop = "$&stop"
set t_read = "$&read"
set t_from = "$&from"
destroy all

* The line edge is moved by x against the sample edge. Two runs 60 ps
* apart give the arbiter's input gap (latch minus replica) as a line in
* x, which then places the gap at -1 ps and +1 ps.
set x_low = -30e-12
set x_high = 30e-12
set gap_low = 0
set gap_high = 0
set trial = 0
repeat 2
  if $trial eq 0
    set x = $x_low
  else
    set x = $x_high
  end
  let source = $t_zero + $x
  alterparam tsrc = $&source
  reset
  tran 1p $t_stop 0 2p
  meas tran tlat when v(xdet.qlat)=$v_half rise=1 from=$t_from
  meas tran trep when v(xdet.qrep)=$v_half rise=1 from=$t_from
  let gap = tlat - trep
  if $trial eq 0
    set gap_low = "$&gap"
  else
    set gap_high = "$&gap"
  end
  destroy all
  let next = $trial + 1
  set trial = "$&next"
end

let slope = ($gap_high - $gap_low) / ($x_high - $x_low)
if slope lt 0.5
  echo "error: the arbiter's input gap does not follow the line edge"
  quit 1
end
set v_slope = "$&slope"

* gap -1 ps: the latch leads and decision must be 1; +1 ps: the replica
* leads and decision must be 0
set failed = 0
set trial = 0
repeat 2
  if $trial eq 0
    set target = -1e-12
  else
    set target = 1e-12
  end
  let source = $t_zero + $x_low + ($target - $gap_low) / $v_slope
  alterparam tsrc = $&source
  reset
  tran 1p $t_stop 0 2p
  meas tran tlat when v(xdet.qlat)=$v_half rise=1 from=$t_from
  meas tran trep when v(xdet.qrep)=$v_half rise=1 from=$t_from
  meas tran tsclk when v(xdet.sclk)=$v_half rise=1 from=$t_from
  meas tran level find v(decision) at=$t_read
  let later = tlat
  if trep gt tlat
    let later = trep
  end
  if $trial eq 0
    meas tran resolved when v(xdet.first)=$v_half rise=1 from=$t_from
    let right = level gt $v_half
  else
    meas tran resolved when v(xdet.second)=$v_half rise=1 from=$t_from
    let right = level lt $v_half
  end
  if right eq 0
    set failed = 1
  end
  if $trial eq 0
    let lead_gap_ps = (tlat - trep) * 1e12
    let lead_resolve_ps = (resolved - later) * 1e12
    let lead_left_ps = (tsclk - later) * 1e12
    let lead_margin_ps = lead_left_ps - lead_resolve_ps
    print lead_gap_ps
    print lead_resolve_ps
    print lead_left_ps
    print lead_margin_ps
  else
    let lag_gap_ps = (tlat - trep) * 1e12
    let lag_resolve_ps = (resolved - later) * 1e12
    let lag_left_ps = (tsclk - later) * 1e12
    let lag_margin_ps = lag_left_ps - lag_resolve_ps
    print lag_gap_ps
    print lag_resolve_ps
    print lag_left_ps
    print lag_margin_ps
  end
  destroy all
  let next = $trial + 1
  set trial = "$&next"
end

if $failed eq 1
  echo "error: the decision at 1 ps does not follow the leading input"
  quit 1
end
quit
.endc

.end
