* dcc_gate: strobe bursts cut by dqs_gate across the postamble
* ------------------------------------------------------------------
* dcc_gate.sp : gated bursts, last high time and edge count
* ------------------------------------------------------------------

* Bursts of four periods at 250 MHz start at 4, 44, 84 and 124 ns. The gate
* falls 0, 0.25 T and 0.5 T after the last falling strobe edge of the first
* three bursts. The fourth burst only catches edges that the third leaves.
* Two stray strobe pulses follow every burst while the gate is low.

.param period = 4n
.param vhalf  = {vdd/2}
.param burst0 = 4n
.param burst1 = 44n
.param burst2 = 84n
.param burst3 = 124n

* ------------------------------------------------------------------
* stand-ins for the receiver and the slave cell
* ------------------------------------------------------------------

.subckt bench_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt bench_rx a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt slave_unit a y vdd vss
X1 a  n1 vdd vss bench_inv
X2 n1 n2 vdd vss bench_inv
X3 n2 n3 vdd vss bench_inv
X4 n3 y  vdd vss bench_inv
C1 n1 vss 1f
C2 n2 vss 1f
C3 n3 vss 1f
.ends

* The slave stays locked to T/4 (1 ns at 250 MHz) at every corner, while the
* reset hold-off scales with the corner. Nine units are about 1 ns at ff and
* scale like the hold-off, so every corner checks the ff margin.
.subckt slave_standin a y vdd vss
X1 a  n1 vdd vss slave_unit
X2 n1 n2 vdd vss slave_unit
X3 n2 n3 vdd vss slave_unit
X4 n3 n4 vdd vss slave_unit
X5 n4 n5 vdd vss slave_unit
X6 n5 n6 vdd vss slave_unit
X7 n6 n7 vdd vss slave_unit
X8 n7 n8 vdd vss slave_unit
X9 n8 y  vdd vss slave_unit
C1 n1 vss 1f
C2 n2 vss 1f
C3 n3 vss 1f
C4 n4 vss 1f
C5 n5 vss 1f
C6 n6 vss 1f
C7 n7 vss 1f
C8 n8 vss 1f
.ends

* ------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------

Vdut    vdd_dut  0 {vdd}
Vaux    vdd_aux  0 {vdd}

Vsrc    src      0 PWL(
+ 0n 0 3.95n 0 4.05n {vdd} 5.95n {vdd} 6.05n 0 7.95n 0
+ 8.05n {vdd} 9.95n {vdd} 10.05n 0 11.95n 0 12.05n {vdd} 13.95n {vdd}
+ 14.05n 0 15.95n 0 16.05n {vdd} 17.95n {vdd} 18.05n 0 33.95n 0
+ 34.05n {vdd} 34.95n {vdd} 35.05n 0 37.95n 0 38.05n {vdd} 38.95n {vdd}
+ 39.05n 0 43.95n 0 44.05n {vdd} 45.95n {vdd} 46.05n 0 47.95n 0
+ 48.05n {vdd} 49.95n {vdd} 50.05n 0 51.95n 0 52.05n {vdd} 53.95n {vdd}
+ 54.05n 0 55.95n 0 56.05n {vdd} 57.95n {vdd} 58.05n 0 73.95n 0
+ 74.05n {vdd} 74.95n {vdd} 75.05n 0 77.95n 0 78.05n {vdd} 78.95n {vdd}
+ 79.05n 0 83.95n 0 84.05n {vdd} 85.95n {vdd} 86.05n 0 87.95n 0
+ 88.05n {vdd} 89.95n {vdd} 90.05n 0 91.95n 0 92.05n {vdd} 93.95n {vdd}
+ 94.05n 0 95.95n 0 96.05n {vdd} 97.95n {vdd} 98.05n 0 113.95n 0
+ 114.05n {vdd} 114.95n {vdd} 115.05n 0 117.95n 0 118.05n {vdd} 118.95n {vdd}
+ 119.05n 0 123.95n 0 124.05n {vdd} 125.95n {vdd} 126.05n 0 127.95n 0
+ 128.05n {vdd} 129.95n {vdd} 130.05n 0 131.95n 0 132.05n {vdd} 133.95n {vdd}
+ 134.05n 0 135.95n 0 136.05n {vdd} 137.95n {vdd} 138.05n 0 153.95n 0
+ 154.05n {vdd} 154.95n {vdd} 155.05n 0 157.95n 0 158.05n {vdd} 158.95n {vdd}
+ 159.05n 0 )
Rsrc    src      pad 50
Vgate   gate_src 0 PWL(
+ 0n 0 0.95n 0 1.05n {vdd} 17.95n {vdd} 18.05n 0 40.95n 0
+ 41.05n {vdd} 58.95n {vdd} 59.05n 0 80.95n 0 81.05n {vdd} 99.95n {vdd}
+ 100.05n 0 120.95n 0 121.05n {vdd} 138.95n {vdd} 139.05n 0 )
Rgate   gate_src gate 50

* ------------------------------------------------------------------
* path
* ------------------------------------------------------------------

Xrx1    pad        pad_b            vdd_aux 0 bench_inv
Xrx2    pad_b      rxo              vdd_aux 0 bench_rx
Xpulse  rxo        gate pulse_line  vdd_dut 0 dcc_pulse
Xslave  pulse_line slave_out        vdd_aux 0 slave_standin
Xtoggle slave_out  gate toggle      vdd_dut 0 dcc_toggle
Xbuf    toggle     out              vdd_dut 0 strobe_buffer

Cload   out        0 100f
C1      rxo        0 2f
C2      pulse_line 0 2f
C3      slave_out  0 2f
C4      pad_b      0 1f

* The step is capped at period/400 because crossings at the end of the
* long stand-in moved by over 200 ps at period/50.
.option method=trap
.tran {period/50} 164n 0 {period/400}
.save v(rxo) v(gate) v(slave_out) v(out) v(xtoggle.rst_n) v(xpulse.gate_en)

* ------------------------------------------------------------------
* hold-off delays, first burst
* ------------------------------------------------------------------

.meas tran t_gate_fall    WHEN v(gate)=vhalf FALL=1 TD=burst0
.meas tran t_reset        WHEN v(xtoggle.rst_n)=vhalf FALL=1 TD=burst0
.meas tran t_block        WHEN v(xpulse.gate_en)=vhalf FALL=1 TD=burst0
.meas tran t_last_clock   WHEN v(slave_out)=vhalf RISE=8 TD=burst0
.meas tran reset_delay_ps  param='1e12*(t_reset - t_gate_fall)'
.meas tran block_delay_ps  param='1e12*(t_block - t_gate_fall)'
.meas tran reset_margin_ps param='1e12*(t_reset - t_last_clock)'

* ------------------------------------------------------------------
* edges of each burst
* ------------------------------------------------------------------

.meas tran r1_0 WHEN v(out)=vhalf RISE=1 TD=burst0
.meas tran f1_0 WHEN v(out)=vhalf FALL=1 TD=burst0
.meas tran r4_0 WHEN v(out)=vhalf RISE=4 TD=burst0
.meas tran f4_0 WHEN v(out)=vhalf FALL=4 TD=burst0
.meas tran r5_0 WHEN v(out)=vhalf RISE=5 TD=burst0
.meas tran f5_0 WHEN v(out)=vhalf FALL=5 TD=burst0

.meas tran r1_1 WHEN v(out)=vhalf RISE=1 TD=burst1
.meas tran f1_1 WHEN v(out)=vhalf FALL=1 TD=burst1
.meas tran r4_1 WHEN v(out)=vhalf RISE=4 TD=burst1
.meas tran f4_1 WHEN v(out)=vhalf FALL=4 TD=burst1
.meas tran r5_1 WHEN v(out)=vhalf RISE=5 TD=burst1
.meas tran f5_1 WHEN v(out)=vhalf FALL=5 TD=burst1

.meas tran r1_2 WHEN v(out)=vhalf RISE=1 TD=burst2
.meas tran f1_2 WHEN v(out)=vhalf FALL=1 TD=burst2
.meas tran r4_2 WHEN v(out)=vhalf RISE=4 TD=burst2
.meas tran f4_2 WHEN v(out)=vhalf FALL=4 TD=burst2
.meas tran r5_2 WHEN v(out)=vhalf RISE=5 TD=burst2
.meas tran f5_2 WHEN v(out)=vhalf FALL=5 TD=burst2

.meas tran r1_3 WHEN v(out)=vhalf RISE=1 TD=burst3
.meas tran f1_3 WHEN v(out)=vhalf FALL=1 TD=burst3

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------

* Every burst must give four rising and four falling edges before the next
* burst starts, starting with a rising edge.
.meas tran last_high_pct_0  param='100*(f4_0 - r4_0)/period'
.meas tran last_high_pct_25 param='100*(f4_1 - r4_1)/period'
.meas tran last_high_pct_50 param='100*(f4_2 - r4_2)/period'
.meas tran extra_edges      param='(r5_0 < burst1) + (f5_0 < burst1) + (r5_1 < burst2) + (f5_1 < burst2) + (r5_2 < burst3) + (f5_2 < burst3)'
.meas tran missing_edges    param='(f4_0 > burst1) + (f4_1 > burst2) + (f4_2 > burst3)'
.meas tran wrong_phase      param='(f1_0 < r1_0) + (f1_1 < r1_1) + (f1_2 < r1_2) + (f1_3 < r1_3)'

.end
