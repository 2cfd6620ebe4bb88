tspc_div8 with ref stopped high and low
* ------------------------------------------------------------------
* divider_stop.sp : tspc_div8 with ref stopped high and low
* ------------------------------------------------------------------

.param tper = 2.5n

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vclk   vclk   0  {vdd}

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------
* Four sources in series give run, hold high, run, hold low, run.
* Every source is quiet outside its own span, so the time step can grow
* while ref is stopped.
Vruna  s1    0   PULSE(0 {vdd} 0.5n 50p 50p 1.2n {tper} 39)
Vhigh  s2    s1  PULSE(0 {vdd} 98.0n 50p 50p 20003.7n 1 1)
Vrunb  s3    s2  PULSE(0 {vdd} 20103.0n 50p 50p 1.2n {tper} 40)
Vrunc  clk   s3  PULSE(0 {vdd} 40203.0n 50p 50p 1.2n {tper} 40)

* on-chip CMOS clock driver
XC1p   clkb  clk   vclk  vclk  sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1n   clkb  clk   0     0     sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2p   ref   clkb  vclk  vclk  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2n   ref   clkb  0     0     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cref   ref    0  2f

* ------------------------------------------------------------------
* device under test, loaded by the detector's ref8 inverter
* ------------------------------------------------------------------
Xdiv   ref  ref8  vdd  0  tspc_div8
XLp    ref8b  ref8  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLn    ref8b  ref8  0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cctl   ref8   0  5f

* ------------------------------------------------------------------
* run and count
* ------------------------------------------------------------------
.option method=trap
.control
tran 50p 40305n 0 10n
let half = mean(v(vdd)) / 2

meas tran ref8_rise2 when v(ref8)=$&half rise=2
meas tran ref8_rise3 when v(ref8)=$&half rise=3
let ref8_period_ns = (ref8_rise3 - ref8_rise2) * 1e9
print ref8_period_ns

* ref to ref8 delay and the ref8 edge as a ramp from 0 to vdd, for the
* divider's stand-in
let low = mean(v(vdd)) * 0.2
let high = mean(v(vdd)) * 0.8
meas tran ref_before when v(ref)=$&half rise=last to=$&ref8_rise3
meas tran ref8_low when v(ref8)=$&low rise=3
meas tran ref8_high when v(ref8)=$&high rise=3
let ref8_delay_ps = (ref8_rise3 - ref_before) * 1e12
let ref8_edge_ps = (ref8_high - ref8_low) * 1e12 / 0.6
print ref8_delay_ps ref8_edge_ps

meas tran ref8_back1 when v(ref8)=$&half rise=1 from=40203n
meas tran ref8_back2 when v(ref8)=$&half rise=2 from=40203n
let ref8_period_resumed_ns = (ref8_back2 - ref8_back1) * 1e9
print ref8_period_resumed_ns

* transitions inside each stop, from the sampled waveform
* Each window opens 10 ns after the last ref edge, once the ripple has settled.
let level = v(ref8) gt half
let points = length(level)
let change = abs(level[1,points-1] - level[0,points-2])
let later = time[1,points-1]
let high_window = (later gt 108n) and (later lt 20101.75n)
let low_window = (later gt 20211.75n) and (later lt 40203n)
let ref8_edges_stopped_high = mean(change * high_window) * (points - 1)
let ref8_edges_stopped_low = mean(change * low_window) * (points - 1)
print ref8_edges_stopped_high
print ref8_edges_stopped_low
.endc

.end
