rx strobe receiver, SSTL_18 input at 400 MHz
* ------------------------------------------------------------------
* rx.sp : rx delay, skew, duty and power, SSTL_18
* ------------------------------------------------------------------

.param supply  = {vdd}
.param period  = 2.5n
.param edge    = 0.6n
.param duty_in = 0.5
.param vref_dc = 0.9
.param v_low   = 0.4
.param v_high  = 1.4

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
* rx has its own source so that its power excludes the load
Vrx   vdd_rx   0  {supply}
Vload vdd_load 0  {supply}

* ------------------------------------------------------------------
* strobe from the pad and reference
* ------------------------------------------------------------------
Vdqs  src   0  pulse({v_low} {v_high} 1n {edge} {edge} {duty_in*period-edge} {period})
Rdqs  src   pad  50
Cpad  pad   0    1p

Vref  vref_src  0  {vref_dc}
Rref  vref_src  vref  100
Cref  vref      0     2p

* ------------------------------------------------------------------
* receiver and its next stage
* ------------------------------------------------------------------
Xrx   pad vref out vdd_rx 0  rx

* dcc_pulse input inverter
XMloadn  next out 0        0        sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMloadp  next out vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cnext    next 0  2f

* ------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------
.option method=trap
.save v(pad) v(out) i(Vrx)
.tran 50p 16.5n

* first edges after 6 ns, once the source has settled
.meas tran trise  trig v(pad) val={vref_dc} td=6n rise=1 targ v(out) val='supply/2' td=6n rise=1
.meas tran tfall  trig v(pad) val={vref_dc} td=6n fall=1 targ v(out) val='supply/2' td=6n fall=1
.meas tran thigh  trig v(out) val='supply/2' td=6n rise=1 targ v(out) val='supply/2' td=6n fall=1
.meas tran irx    avg  i(Vrx) from=6n to=16n

.meas tran tpd_rise_ps  param='trise*1e12'
.meas tran tpd_fall_ps  param='tfall*1e12'
.meas tran skew_ps      param='(trise-tfall)*1e12'
.meas tran duty_out_pct param='thigh/period*100'
.meas tran power_uw     param='-irx*supply*1e6'

.end
