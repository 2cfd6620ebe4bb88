* mismatch : slave cell against the master cells at code 0x21

* ------------------------------------------------------------------
* mismatch.sp : slave cell delay against mean master cell
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/master_line.spice

.option method=trap

* ------------------------------------------------------------------
* supply, launch edge and code
* ------------------------------------------------------------------
vsupply  vdd   0       {vdd}
vlaunch  src   0       pulse(0 {vdd} 0.1n 100p 100p 20n 40n)
rsource  src   launch  50

vlow     low   0       0
vhigh    high  0       {vdd}

* ------------------------------------------------------------------
* master line
* ------------------------------------------------------------------
* Each input gets its own cell output stage as driver, so both see the same slew.
xdrive_master  launch low low low low  master_in vdd 0 fine_delay
xline          master_in  high low low low low high low low  line_out vdd 0 master_line

* latch set input and routes
xlatch_p  latch_set  line_out  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n  latch_set  line_out  0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clatch_set  latch_set  0  1f
cmaster_in  master_in  0  10f
cline_out   line_out   0  10f

* ------------------------------------------------------------------
* slave cell
* ------------------------------------------------------------------
xdrive_slave  launch low low low low  slave_in vdd 0 fine_delay
xslave        slave_in  high low low low low high low low  slave_out vdd 0 dcdl_cell

* dummy cell input and toggle stage
xslave_load  slave_out low vdd 0 cell_load
xtoggle      slave_out high toggle_out vdd 0 dcc_toggle
cslave_in    slave_in   0  2.5f
cslave_out   slave_out  0  1.5f

* ------------------------------------------------------------------
* run
* ------------------------------------------------------------------
* The stop time covers the line at tt with margin. At a slow corner the last
* tap comes later and its measure fails rather than reading a wrong edge.
.save v(master_in) v(xline.tap1) v(xline.tap2) v(xline.tap3) v(line_out) v(slave_in) v(slave_out)
.tran 5p 4n 0 5p

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
.meas tran master1_s  trig v(master_in)  val='vdd/2' rise=1  targ v(xline.tap1) val='vdd/2' rise=1
.meas tran master2_s  trig v(xline.tap1) val='vdd/2' rise=1  targ v(xline.tap2) val='vdd/2' rise=1
.meas tran master3_s  trig v(xline.tap2) val='vdd/2' rise=1  targ v(xline.tap3) val='vdd/2' rise=1
.meas tran master4_s  trig v(xline.tap3) val='vdd/2' rise=1  targ v(line_out)   val='vdd/2' rise=1
.meas tran slave_s    trig v(slave_in)   val='vdd/2' rise=1  targ v(slave_out)  val='vdd/2' rise=1

.meas tran master1_ps       param='master1_s*1e12'
.meas tran master2_ps       param='master2_s*1e12'
.meas tran master3_ps       param='master3_s*1e12'
.meas tran master4_ps       param='master4_s*1e12'
.meas tran master_mean_ps   param='(master1_s+master2_s+master3_s+master4_s)*0.25e12'
.meas tran slave_ps         param='slave_s*1e12'
.meas tran slave_offset_ps  param='(slave_s-(master1_s+master2_s+master3_s+master4_s)*0.25)*1e12'

.end
