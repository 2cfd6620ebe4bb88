* burst_history : slave cell rise delay, lone pulse against a burst
* ------------------------------------------------------------------
* burst_history.sp : lone and burst rise delay of one slave cell
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice

.option method=trap
.csparam supply={vdd}

.param width = 550p
.param edge  = 100p
.param lone  = 23.5n
.param train = 27.5n
.param space = 1.25n

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------

.subckt bench_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends

vsupply  vdd  0  {vdd}

* A long pulse, a lone strobe pulse after 20 ns idle, then six strobe
* pulses at the 400 MHz spacing. The idle is long because a node left
* floating keeps drifting for tens of nanoseconds.
vsource  src  0  pwl(
+ 0.5n 0  {0.5n + edge} {vdd}  3.5n {vdd}  {3.5n + edge} 0
+ {lone} 0  {lone + edge} {vdd}  {lone + width} {vdd}  {lone + width + edge} 0
+ {train + 0*space} 0  {train + 0*space + edge} {vdd}  {train + 0*space + width} {vdd}  {train + 0*space + width + edge} 0
+ {train + 1*space} 0  {train + 1*space + edge} {vdd}  {train + 1*space + width} {vdd}  {train + 1*space + width + edge} 0
+ {train + 2*space} 0  {train + 2*space + edge} {vdd}  {train + 2*space + width} {vdd}  {train + 2*space + width + edge} 0
+ {train + 3*space} 0  {train + 3*space + edge} {vdd}  {train + 3*space + width} {vdd}  {train + 3*space + width + edge} 0
+ {train + 4*space} 0  {train + 4*space + edge} {vdd}  {train + 4*space + width} {vdd}  {train + 4*space + width + edge} 0
+ {train + 5*space} 0  {train + 5*space + edge} {vdd}  {train + 5*space + width} {vdd}  {train + 5*space + width + edge} 0 )

xshape1  src    src_n  vdd 0 bench_inv
xshape2  src_n  pulse  vdd 0 bench_inv
cpulse   pulse  0  2f

vb0  b0  0  0
vb1  b1  0  0
vb2  b2  0  0
vb3  b3  0  0
vb4  b4  0  0
vb5  b5  0  0
vb6  b6  0  0
vb7  b7  0  0

* ------------------------------------------------------------------
* slave as placed in joist_analog
* ------------------------------------------------------------------

xdrive   pulse  0 0 0 0  slave_in  vdd 0 fine_delay
xslave   slave_in  b0 b1 b2 b3 b4 b5 b6 b7  slave_out  vdd 0 dcdl_cell
xtoggle  slave_out  vdd  toggle_out  vdd 0 dcc_toggle
xdummy   slave_out  b7  vdd 0 cell_load

cslave_in   slave_in   0  2.5f
cslave_out  slave_out  0  1.5f

.save v(slave_in) v(slave_out)

* ------------------------------------------------------------------
* codes
* ------------------------------------------------------------------

* Rise 2 is the lone pulse and rise 8 the last of the burst. The codes are
* the lock codes at tt, ss, ff and ss, -40 C and their neighbours.
.control
set num_threads=1
let half = supply/2
foreach code 6 7 8 9 22 23 24 25 43 44 45 46
  let k = 0
  while k < 8
    let bit = floor($code/2^k) - 2*floor($code/2^(k+1))
    let level = bit*$&supply
    alter vb$&k dc = $&level
    let k = k + 1
  end
  tran 2p 36n 0 5p
  meas tran lone trig v(slave_in) val=$&half rise=2 targ v(slave_out) val=$&half rise=2
  meas tran burst trig v(slave_in) val=$&half rise=8 targ v(slave_out) val=$&half rise=8
  let lone_ps = lone*1e12
  let burst_ps = burst*1e12
  let history_ps = lone_ps - burst_ps
  echo c{$code}_lone_ps = $&lone_ps
  echo c{$code}_burst_ps = $&burst_ps
  echo c{$code}_history_ps = $&history_ps
  destroy all
end
.endc

.end
