* dcc_path: strobe path cells from receiver stand-in to 100 fF load
* ------------------------------------------------------------------
* dcc_path.sp : strobe path cells, duty, delay and power
* ------------------------------------------------------------------

.param period  = 2.5n
.param duty_in = 0.5
.param tedge   = 100p
.param trise   = {tedge}
.param tfall   = {tedge}
.param tstart  = 2n
.param vhalf   = {vdd/2}
.param vlow    = {0.2*vdd}
.param vhigh   = {0.8*vdd}
.param tmeas   = {tstart + 4*period - 0.1*period}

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

* four inverters, so pulses keep their polarity
.subckt slave_standin a y vdd vss
X1 a  n1 vdd vss bench_inv
X2 n1 n2 vdd vss bench_inv
X3 n2 n3 vdd vss bench_inv
X4 n3 y  vdd vss bench_inv
C1 n1 vss 1f
C2 n2 vss 1f
C3 n3 vss 1f
.ends

* ------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------

Vpulse  vdd_pulse  0 {vdd}
Vtoggle vdd_toggle 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vaux    vdd_aux    0 {vdd}

* The receiver stand-in inverts, so the source is low for the strobe high time
* and trise is the source edge that gives a rising strobe.
Vsrc    src      0 PULSE({vdd} 0 {tstart} {trise} {tfall} {duty_in*period - (trise + tfall)/2} {period})
Rsrc    src      pad  50
Vgate   gate_src 0 PWL(0 0 1n 0 {1n + tedge} {vdd})
Rgate   gate_src gate 50

* ------------------------------------------------------------------
* path
* ------------------------------------------------------------------

Xrx     pad        rxo              vdd_aux    0 bench_rx
Xpulse  rxo        gate pulse_line  vdd_pulse  0 dcc_pulse
Xslave  pulse_line slave_out        vdd_aux    0 slave_standin
Xtoggle slave_out  gate toggle      vdd_toggle 0 dcc_toggle
Xbuf    toggle     out              vdd_buffer 0 strobe_buffer

Cload   out        0 100f
C1      rxo        0 2f
C2      pulse_line 0 2f
C3      slave_out  0 2f

* The step is capped at period/500 because crossings moved by tens of
* picoseconds at period/50.
.option method=trap
.tran {period/50} {tstart + 8*period} 0 {period/500}
.save v(rxo) v(pulse_line) v(slave_out) v(out) i(Vpulse) i(Vtoggle) i(Vbuffer)

* ------------------------------------------------------------------
* measures, from the fifth rising input edge on
* ------------------------------------------------------------------

* edge to pulse
.meas tran in_to_pulse_rise TRIG v(rxo) VAL=vhalf RISE=1 TD=tmeas TARG v(pulse_line) VAL=vhalf RISE=1 TD=tmeas
.meas tran in_to_pulse_fall TRIG v(rxo) VAL=vhalf FALL=1 TD=tmeas TARG v(pulse_line) VAL=vhalf RISE=1 TD='tmeas + period/2'
.meas tran width_rise TRIG v(pulse_line) VAL=vhalf RISE=1 TD=tmeas TARG v(pulse_line) VAL=vhalf FALL=1 TD=tmeas
.meas tran width_fall TRIG v(pulse_line) VAL=vhalf RISE=1 TD='tmeas + period/2' TARG v(pulse_line) VAL=vhalf FALL=1 TD='tmeas + period/2'

* stand-in delay, left out of the path
.meas tran slave_rise TRIG v(pulse_line) VAL=vhalf RISE=1 TD=tmeas TARG v(slave_out) VAL=vhalf RISE=1 TD=tmeas
.meas tran slave_fall TRIG v(pulse_line) VAL=vhalf RISE=1 TD='tmeas + period/2' TARG v(slave_out) VAL=vhalf RISE=1 TD='tmeas + period/2'

* input to output
.meas tran in_to_out_rise TRIG v(rxo) VAL=vhalf RISE=1 TD=tmeas TARG v(out) VAL=vhalf RISE=1 TD=tmeas
.meas tran in_to_out_fall TRIG v(rxo) VAL=vhalf FALL=1 TD=tmeas TARG v(out) VAL=vhalf FALL=1 TD=tmeas
.meas tran in_high_time TRIG v(rxo) VAL=vhalf RISE=1 TD=tmeas TARG v(rxo) VAL=vhalf FALL=1 TD=tmeas
.meas tran high_time TRIG v(out) VAL=vhalf RISE=1 TD=tmeas TARG v(out) VAL=vhalf FALL=1 TD=tmeas
.meas tran out_rise TRIG v(out) VAL=vlow RISE=1 TD=tmeas TARG v(out) VAL=vhigh RISE=1 TD=tmeas
.meas tran out_fall TRIG v(out) VAL=vhigh FALL=1 TD=tmeas TARG v(out) VAL=vlow FALL=1 TD=tmeas

* supply current, four periods
.meas tran current_pulse  AVG i(Vpulse)  FROM=tmeas TO='tmeas + 4*period'
.meas tran current_toggle AVG i(Vtoggle) FROM=tmeas TO='tmeas + 4*period'
.meas tran current_buffer AVG i(Vbuffer) FROM=tmeas TO='tmeas + 4*period'

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------

.meas tran duty_pct        param='100*high_time/period'
.meas tran duty_error_pct  param='100*(high_time - in_high_time)/period'
.meas tran tpd_rise_ps     param='1e12*(in_to_out_rise - slave_rise)'
.meas tran tpd_fall_ps     param='1e12*(in_to_out_fall - slave_fall)'
.meas tran edge_skew_ps    param='1e12*(in_to_pulse_rise - in_to_pulse_fall)'
.meas tran pulse_width_ps  param='1e12*min(width_rise, width_fall)'
.meas tran edge_rise_ps    param='1e12*out_rise'
.meas tran edge_fall_ps    param='1e12*out_fall'
.meas tran power_pulse_uw  param='-1e6*current_pulse*vdd'
.meas tran power_toggle_uw param='-1e6*current_toggle*vdd'
.meas tran power_buffer_uw param='-1e6*current_buffer*vdd'
.meas tran power_uw        param='power_pulse_uw + power_toggle_uw + power_buffer_uw'

.end
