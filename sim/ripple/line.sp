* line : master line span and droop step, plain and starved cells
* ------------------------------------------------------------------
* line.sp : master line span and droop step, plain and starved
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/master_line.spice
.include $ROOT/sim/ripple/quiet_cells.spice
.include $ROOT/sim/ripple/quiet_bias.spice

.param lock  = 9
.param droop = 50m
.csparam supply={vdd}
.csparam lock_code={lock}
.csparam droop_step={droop}

.option method=trap

* ------------------------------------------------------------------
* supply, launch edge and code
* ------------------------------------------------------------------
* The droop is a step at 0.2 ns, well inside the bias filters' time
* constant, so it stands for a droop faster than the loop can follow.
vsupply  vdd   0  pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd})
vlaunch  src   0  pulse(0 {vdd} 0.5n 100p 100p 20n 40n)
rsource  src   launch  50

vlow   low   0  0
vb0    b0 0 0
vb1    b1 0 0
vb2    b2 0 0
vb3    b3 0 0
vb4    b4 0 0
vb5    b5 0 0
vb6    b6 0 0
vb7    b7 0 0

* ------------------------------------------------------------------
* plain line
* ------------------------------------------------------------------
xdrive  launch low low low low low low low low  in vdd 0 dcdl_cell
xline   in b0 b1 b2 b3 b4 b5 b6 b7  out vdd 0 master_line
xlatch_p set out vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n set out 0    0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
croute   out 0  10f
cset     set 0  1f

* ------------------------------------------------------------------
* starved line
* ------------------------------------------------------------------
xbias    vdd quiet_high quiet_low bias_n 0 quiet_bias
xdrive_s launch low low low low low low low low  in_s vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell1_s in_s   b0 b1 b2 b3 b4 b5 b6 b7 tap1_s vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell2_s tap1_s b0 b1 b2 b3 b4 b5 b6 b7 tap2_s vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell3_s tap2_s b0 b1 b2 b3 b4 b5 b6 b7 tap3_s vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell4_s tap3_s b0 b1 b2 b3 b4 b5 b6 b7 out_s  vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xdummy_s out_s b7 vdd 0 quiet_high quiet_low bias_n cell_load_starved
xlatch_sp set_s out_s vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_sn set_s out_s 0    0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
croute_s out_s 0  10f
cset_s   set_s 0  1f

.control
let half = supply/2

* ------------------------------------------------------------------
* code 0, then the lock code, then the lock code after the droop
* ------------------------------------------------------------------
let delays = vector(6)
let run = 0
while run < 3
  let code = lock_code
  if run = 0
    let code = 0
  end
  let index = 0
  while index < 8
    let level = supply*(floor(code/2^index) - 2*floor(code/2^(index + 1)))
    alter vb$&index dc = $&level
    let index = index + 1
  end
  let level = supply
  if run = 2
    let level = supply - droop_step
  end
  set wave = ( 0 $&supply 0.2e-9 $&supply 0.3e-9 $&level )
  alter @vsupply[pwl] = [ $wave ]
  save v(in) v(out) v(in_s) v(out_s)
  tran 2p 9n 0 4p
  meas tran line_plain   trig v(in)   val=$&half rise=1 targ v(out)   val=$&half rise=1
  meas tran line_starved trig v(in_s) val=$&half rise=1 targ v(out_s) val=$&half rise=1
  let delays[2*run] = line_plain
  let delays[2*run + 1] = line_starved
  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
* Codes per droop use the mean fine step from code 0 to the lock code.
let plain_code0_ns   = 1e9*delays[0]
let starved_code0_ns = 1e9*delays[1]
let plain_lock_ns    = 1e9*delays[2]
let starved_lock_ns  = 1e9*delays[3]
let plain_droop_ps   = 1e12*(delays[4] - delays[2])
let starved_droop_ps = 1e12*(delays[5] - delays[3])
let plain_droop_codes   = plain_droop_ps*lock_code/(1e12*(delays[2] - delays[0]))
let starved_droop_codes = starved_droop_ps*lock_code/(1e12*(delays[3] - delays[1]))
foreach figure plain_code0_ns starved_code0_ns plain_lock_ns starved_lock_ns plain_droop_ps starved_droop_ps plain_droop_codes starved_droop_codes
  let value = $figure
  echo $figure = $&value
end
quit
.endc

.end
