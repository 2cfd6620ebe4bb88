* line : master line delay at code 0 and code 255

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/master_line.spice

.option method=trap

* ------------------------------------------------------------------
* supply and launch edge
* ------------------------------------------------------------------
vsupply  vdd   0  {vdd}
vlaunch  src   0  pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
rsource  src   launch  50

vlow   low   0  0
vhigh  high  0  {vdd}

* ------------------------------------------------------------------
* shortest code
* ------------------------------------------------------------------
* A cell at code 0 drives the line so that it sees a real cell output.
xdrive0  launch low low low low low low low low  in0 vdd 0 dcdl_cell
xline0   in0 low low low low low low low low  out0 vdd 0 master_line

* detector latch set input and its route
xlatch0p set0 out0 vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch0n set0 out0 0    0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
croute0  out0 0  10f
cset0    set0 0  1f

* ------------------------------------------------------------------
* longest code
* ------------------------------------------------------------------
xdrive1  launch low low low low low low low low  in1 vdd 0 dcdl_cell
xline1   in1 high high high high high high high high  out1 vdd 0 master_line

xlatch1p set1 out1 vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch1n set1 out1 0    0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
croute1  out1 0  10f
cset1    set1 0  1f

* ------------------------------------------------------------------
* run and figures
* ------------------------------------------------------------------
.csparam supply={vdd}
.save v(in0) v(out0) v(in1) v(out1)

.control
let half = supply/2

* The run ends once the longer line's output is past three quarters of the
* supply, since both lines sit idle after that. The stop time bounds a run
* whose edge never arrives, and its measure then fails.
let stop_level = 0.75*supply
stop when v(out1) > $&stop_level
tran 2p 14n 0 10p

meas tran line_short_s trig v(in0) val=$&half rise=1 targ v(out0) val=$&half rise=1
meas tran line_long_s  trig v(in1) val=$&half rise=1 targ v(out1) val=$&half rise=1
let min_delay_ns = line_short_s*1e9
let max_delay_ns = line_long_s*1e9
echo min_delay_ns = $&min_delay_ns
echo max_delay_ns = $&max_delay_ns
.endc

.end
