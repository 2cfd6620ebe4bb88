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
vlaunch  src   0       pulse(0 {vdd} 0 100p 100p 20n 40n)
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
* run and figures
* ------------------------------------------------------------------
.csparam supply={vdd}
.save v(master_in) v(xline.tap1) v(xline.tap2) v(xline.tap3) v(line_out) v(slave_in) v(slave_out)

.control
let half = supply/2

* The run ends once the line output is past 0.6 of the supply, well after
* the slave. The stop time covers the line at tt with margin, and at a slow
* corner the last tap's measure fails rather than reading a wrong edge.
let stop_level = 0.6*supply
stop when v(line_out) > $&stop_level
tran 5p 4n 0 5p

meas tran master1_s trig v(master_in)  val=$&half rise=1 targ v(xline.tap1) val=$&half rise=1
meas tran master2_s trig v(xline.tap1) val=$&half rise=1 targ v(xline.tap2) val=$&half rise=1
meas tran master3_s trig v(xline.tap2) val=$&half rise=1 targ v(xline.tap3) val=$&half rise=1
meas tran master4_s trig v(xline.tap3) val=$&half rise=1 targ v(line_out)   val=$&half rise=1
meas tran slave_s   trig v(slave_in)   val=$&half rise=1 targ v(slave_out)  val=$&half rise=1

let master_mean_s   = (master1_s + master2_s + master3_s + master4_s)/4
let master1_ps      = master1_s*1e12
let master2_ps      = master2_s*1e12
let master3_ps      = master3_s*1e12
let master4_ps      = master4_s*1e12
let master_mean_ps  = master_mean_s*1e12
let slave_ps        = slave_s*1e12
let slave_offset_ps = (slave_s - master_mean_s)*1e12
echo master1_ps = $&master1_ps
echo master2_ps = $&master2_ps
echo master3_ps = $&master3_ps
echo master4_ps = $&master4_ps
echo master_mean_ps = $&master_mean_ps
echo slave_ps = $&slave_ps
echo slave_offset_ps = $&slave_offset_ps
.endc

.end
