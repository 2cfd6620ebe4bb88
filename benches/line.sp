* line : master line delay at code 0 and code 255

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/master_line.spice

.option method=trap
.csparam supply={vdd}

* ------------------------------------------------------------------
* supply, launch edge and code
* ------------------------------------------------------------------
vsupply  vdd   0  {vdd}
vlaunch  src   0  pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
rsource  src   launch  50

vlow   low   0  0
vcode  code  0  0

* ------------------------------------------------------------------
* line
* ------------------------------------------------------------------
* A cell at code 0 drives the line so that it sees a real cell output.
xdrive  launch low low low low low low low low  in vdd 0 dcdl_cell
xline   in code code code code code code code code  out vdd 0 master_line

* detector latch set input and its route
xlatch_p set out vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n set out 0    0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
croute   out 0  10f
cset     set 0  1f

* ------------------------------------------------------------------
* shortest code, then longest
* ------------------------------------------------------------------
.save v(in) v(out)

.control
let half = supply/2

* Each run ends once the output is past three quarters of the supply. The
* stop time bounds a run whose edge never arrives, and its measure then fails.
let stop_level = 0.75*supply
stop when v(out) > $&stop_level

tran 2p 14n 0 10p
meas tran line_short_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
let min_delay_ns = line_short_s*1e9
echo min_delay_ns = $&min_delay_ns

alter vcode dc = $&supply
tran 2p 14n 0 10p
meas tran line_long_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
let max_delay_ns = line_long_s*1e9
echo max_delay_ns = $&max_delay_ns
.endc

.end
