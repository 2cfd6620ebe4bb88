tspc_div8 and detector with short and long line delays
* ------------------------------------------------------------------
* det_sense.sp : decision sense, timing and power at 400 MHz
* ------------------------------------------------------------------

.param tper   = 2.5n
.param tshort = 3n
.param tlong  = 1u
.param margin = 300p

* ------------------------------------------------------------------
* supplies, one per block
* ------------------------------------------------------------------
Vdiv   vdiv   0  {vdd}
Vdet   vdet   0  {vdd}
Vbench vbench 0  {vdd}
Vrefd  vrefd  0  {vdd}

* ------------------------------------------------------------------
* ref: on-chip CMOS clock at 400 MHz
* ------------------------------------------------------------------
Vclk   clk    0  PULSE(0 {vdd} 0.5n 50p 50p {tper/2-50p} {tper})
XC1p   clkb   clk   vrefd  vrefd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1n   clkb   clk   0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2p   ref    clkb  vrefd  vrefd  sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2n   ref    clkb  0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cref   ref    0  4f

* ------------------------------------------------------------------
* line output stand-in: short and long delays in turn
* ------------------------------------------------------------------
* Two sources in series, each one pulse every second controller cycle.
Vshort ls1    0    PULSE(0 {vdd} {tshort} 50p 50p {2*tper} {16*tper})
Vlong  lsrc   ls1  PULSE(0 {vdd} {tlong}  50p 50p {2*tper} {16*tper})
XL1p   lsrcb  lsrc  vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1n   lsrcb  lsrc  0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2p   line_out lsrcb vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2n   line_out lsrcb 0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Croute line_out 0  10f

* ------------------------------------------------------------------
* blocks and their loads
* ------------------------------------------------------------------
Xdiv   ref  ref8  vdiv  0  tspc_div8
Xdet   ref  ref8  line_out  launch  decision  replica  vdet  0  detector
Xlaunch_load  launch  0 vbench 0 cell_load
Xreplica_load replica 0 vbench 0 cell_load
Claunch  launch  0  10f
Creplica replica 0  10f
Cctl   decision 0  3f
Cctl8  ref8     0  5f

* ------------------------------------------------------------------
* run
* ------------------------------------------------------------------
.csparam tper = {tper}
.csparam margin = {margin}
.option method=trap
.control

* calibration: launch times and line driver delay
tran 5p 70n 0 50p
let half = mean(v(vdet)) / 2
meas tran launch2 when v(launch)=$&half rise=2
meas tran driver when v(line_out)=$&half rise=1
let short_at = launch2 + tper - margin - (driver - 3n)
let long_at = short_at + 8 * tper + 2 * margin
let cycle6 = launch2 + 32 * tper
let stop = cycle6 + 16 * tper
set v_half = "$&half"
set t_short = "$&short_at"
set t_long = "$&long_at"
set t_cycle6 = "$&cycle6"
set t_stop = "$&stop"
destroy all

* cycles 2, 4, 6 see a short line, 3, 5, 7 a long one
alterparam tshort = $t_short
alterparam tlong = $t_long
reset
tran 5p $t_stop 0 50p
let k6 = $t_cycle6
let k7 = k6 + 8 * tper

meas tran short_read find v(decision) at=$&k7
let decision_short = short_read gt $v_half
let read_long = k7 + 8 * tper - 0.2n
meas tran long_read find v(decision) at=$&read_long
let decision_long = long_read gt $v_half
print decision_short
print decision_long

* launch against ref8 and ref
let before = k6 - 4 * tper
meas tran ref8_rise when v(ref8)=$v_half rise=1 from=$&before
meas tran launch_rise when v(launch)=$v_half rise=1 from=$&before
meas tran launch_fall when v(launch)=$v_half fall=1 from=$&before
meas tran edge_k when v(ref)=$v_half rise=1 from=$&ref8_rise
let ref8_to_edge_k_ns = (edge_k - ref8_rise) * 1e9
let launch_delay_ps = (launch_rise - edge_k) * 1e12
let launch_high_ns = (launch_fall - launch_rise) * 1e9
print ref8_to_edge_k_ns
print launch_delay_ps
print launch_high_ns

* decision against edge k+1
meas tran decision_fall when v(decision)=$v_half fall=1 from=$&k6
meas tran decision_rise when v(decision)=$v_half rise=1 from=$&k6
let decision_valid_ps = (decision_rise - edge_k - tper) * 1e12
let decision_hold_ns = (decision_fall - decision_rise) * 1e9
print decision_valid_ps
print decision_hold_ns

* supply power over two controller cycles
let from = k6 - 16 * tper
meas tran div_current avg i(vdiv) from=$&from to=$&k6
meas tran det_current avg i(vdet) from=$&from to=$&k6
meas tran ref_current avg i(vrefd) from=$&from to=$&k6
let power_div_uw = -div_current * 2 * $v_half * 1e6
let power_det_uw = -det_current * 2 * $v_half * 1e6
let power_uw = power_div_uw + power_det_uw
print power_div_uw
print power_det_uw
print power_uw

* ref driver, charging both ref inputs as well as its own nodes
let power_ref_driver_uw = -ref_current * 2 * $v_half * 1e6
print power_ref_driver_uw
.endc

.end
