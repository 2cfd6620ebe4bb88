detector offset by bisection of the line delay
* ------------------------------------------------------------------
* detector_offset.sp : detector flip point against one period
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
* line output stand-in: one pulse a controller cycle, CMOS edges, slave load
* ------------------------------------------------------------------
Vline  lsrc   0  PULSE(0 {vdd} {tsrc} 50p 50p {2*tper} {8*tper})
XL1p   lsrcb  lsrc  vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1n   lsrcb  lsrc  0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2p   line_out lsrcb vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2n   line_out lsrcb 0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Croute line_out 0  10f
Xline_load line_out 0 vbench 0 cell_load

* ------------------------------------------------------------------
* divider and detector
* ------------------------------------------------------------------
Xdiv   ref  ref8  vdd  0  tspc_div8
Xdet   ref  ref8  line_out  launch  decision  replica  vdd  0  detector

* launch and replica carry a line cell input and its route, decision a controller flop
Xlaunch_load  launch  0 vbench 0 cell_load
Xreplica_load replica 0 vbench 0 cell_load
Claunch  launch  0  10f
Creplica replica 0  10f
Cctl   decision 0  3f
Cctl8  ref8     0  5f

* ------------------------------------------------------------------
* bisection of x = line delay - T
* ------------------------------------------------------------------
.csparam tper = {tper}
.option method=trap
.control

* calibration: launch times and line driver delay
* The first launch after power-up can come early, so each trial sends one
* line edge after the second launch and reads its decision. The third
* launch only checks the divider's count.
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
let stop = launch2 + tper + 3n
let read = launch2 + tper + 2.5n
set v_half = "$&half"
set t_launch = "$&launch2"
set t_period = "$&tper"
set t_zero = "$&zero"
set t_stop = "$&stop"
set t_read = "$&read"
destroy all

* trials 0 and 1 check the ends, ten more bisect
set x_low = -150e-12
set x_high = 150e-12
set m_low = 0
set m_high = 0
set failed = 0
set trial = 0
repeat 12
  if $trial eq 0
    set x = $x_low
  else
    if $trial eq 1
      set x = $x_high
    else
      let mid = ($x_low + $x_high) / 2
      set x = "$&mid"
    end
  end
  let source = $t_zero + $x
  alterparam tsrc = $&source
  reset
  tran 5p $t_stop 0 50p
  meas tran line_rise when v(line_out)=$v_half rise=1
  meas tran level find v(decision) at=$t_read
  let got = line_rise - $t_launch - $t_period
  set got_x = "$&got"
  let high = level gt $v_half
  set got_high = "$&high"
  destroy all

  if $trial eq 0
    set m_low = $got_x
    if $got_high eq 0
      set failed = 1
    end
  end
  if $trial eq 1
    set m_high = $got_x
    if $got_high eq 1
      set failed = 1
    end
  end
  if $trial gt 1
    if $got_high eq 1
      set x_low = $x
      set m_low = $got_x
    else
      set x_high = $x
      set m_high = $got_x
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end

if $failed eq 1
  echo "error: decision does not flip between -150 ps and +150 ps"
  quit 1
end
let detector_offset_ps = ($m_low + $m_high) / 2 * 1e12
print detector_offset_ps
.endc

.end
