tspc_div8 at 250 MHz then 400 MHz
* ------------------------------------------------------------------
* div_range.sp : tspc_div8 period and duty at both ends
* ------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vclk   vclk   0  {vdd}

* ------------------------------------------------------------------
* 40 cycles at 4 ns, then 40 at 2.5 ns
* ------------------------------------------------------------------
Vslow  s1     0   PULSE(0 {vdd} 0.5n 50p 50p 1.95n 4n 40)
Vfast  clk    s1  PULSE(0 {vdd} 162n 50p 50p 1.2n 2.5n 40)
XC1p   clkb  clk   vclk  vclk  sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1n   clkb  clk   0     0     sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2p   ref   clkb  vclk  vclk  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2n   ref   clkb  0     0     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cref   ref    0  2f

Xdiv   ref  ref8  vdd  0  tspc_div8
XLp    ref8b  ref8  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLn    ref8b  ref8  0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cctl   ref8   0  5f

.option method=trap
.control
tran 5p 262n 0 50p
let half = mean(v(vdd)) / 2

meas tran slow_rise1 when v(ref8)=$&half rise=1 from=60n
meas tran slow_fall1 when v(ref8)=$&half fall=1 from=slow_rise1
meas tran slow_rise2 when v(ref8)=$&half rise=2 from=60n
let period_250_ns = (slow_rise2 - slow_rise1) * 1e9
let duty_250_pct = (slow_fall1 - slow_rise1) / (slow_rise2 - slow_rise1) * 100

meas tran fast_rise1 when v(ref8)=$&half rise=1 from=200n
meas tran fast_fall1 when v(ref8)=$&half fall=1 from=fast_rise1
meas tran fast_rise2 when v(ref8)=$&half rise=2 from=200n
let period_400_ns = (fast_rise2 - fast_rise1) * 1e9
let duty_400_pct = (fast_fall1 - fast_rise1) / (fast_rise2 - fast_rise1) * 100

print period_250_ns
print duty_250_pct
print period_400_ns
print duty_400_pct
.endc

.end
