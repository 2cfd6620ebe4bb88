* bench_start : both paths with the ripple started as the strobe bench does
* ------------------------------------------------------------------
* bench_start.sp : feed-forward under a ripple started at time zero
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice
.include $ROOT/sim/ripple/comp_stage.spice
.include $ROOT/sim/ripple/strobe_path_comp.spice

.param code   = 9
.param ripple = 20m
.csparam supply={vdd}
.csparam lock_code={code}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad, reference, gate and codes
* ------------------------------------------------------------------
* The ripple starts at time zero with its trough at 10 ns, the phase
* that the strobe bench gives it (first burst at two periods, trough at
* its third rising edge), on every rail.
vcore   vdd_core  0  sin({vdd} {ripple/2} 10meg 0 0 -126)
vpath   vdd_path  0  sin({vdd} {ripple/2} 10meg 0 0 -126)
vcomp   vdd_comp  0  sin({vdd} {ripple/2} 10meg 0 0 -126)

vdqs    dqs_src   0  pulse(0.4 1.4 2n 0.6n 0.6n 0.65n 2.5n)
rdqs    dqs_src   dqs_in 50
cpad    dqs_in    0  1p
vvref   vref_src  0  0.9
rvref   vref_src  vref 100
cvref   vref      0  2p

vgate   gate_src  0  pwl(0 0 1.5n 0 1.6n {vdd})
rgate   gate_src  dqs_gate 50

vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0

xplain   dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_plain vdd_core vdd_path 0 strobe_path
xcomp    dqs_in vref dqs_gate s0 s1 s2 s3 s4 s5 s6 s7 out_comp vdd_core vdd_path vdd_comp 0 strobe_path_comp
cplain   out_plain 0 100f
ccomp    out_comp  0 100f

.control
let index = 0
while index < 8
  let level = supply*(floor(lock_code/2^index) - 2*floor(lock_code/2^(index + 1)))
  alter vs$&index dc = $&level
  let index = index + 1
end
save v(dqs_in) v(vdd_comp) v(out_plain) v(out_comp) v(xcomp.bias_comp)
tran 5p 275n 0 5p

* ------------------------------------------------------------------
* rising edges at the troughs and peaks of the bench's six bursts
* ------------------------------------------------------------------
* The pad edge nearest each extreme (10 ns, then every 50 ns) is timed.
* Outputs are timed at half the rail of the moment.
let count = 6
let plain = vector(count)
let comp = vector(count)
let k = 0
while k < count
  let from = 9e-9 + k*50e-9
  meas tran pad_rise when v(dqs_in)=0.9 rise=1 td=$&from
  meas tran rail find v(vdd_comp) at=$&pad_rise
  let half = rail/2
  meas tran p_rise when v(out_plain)=$&half rise=1 td=$&pad_rise
  meas tran c_rise when v(out_comp)=$&half rise=1 td=$&pad_rise
  let plain[k] = 1e12*(p_rise - pad_rise)
  let comp[k] = 1e12*(c_rise - pad_rise)
  let k = k + 1
end
let plain_pp_ps = vecmax(plain) - vecmin(plain)
let comp_pp_ps = vecmax(comp) - vecmin(comp)
let plain_first_pair_ps = plain[0] - plain[1]
let comp_first_pair_ps = comp[0] - comp[1]
let plain_late_pair_ps = plain[4] - plain[5]
let comp_late_pair_ps = comp[4] - comp[5]
foreach figure plain_pp_ps comp_pp_ps plain_first_pair_ps comp_first_pair_ps plain_late_pair_ps comp_late_pair_ps
  let value = $figure
  echo $figure = $&value
end
let k = 0
while k < count
  let a = plain[k]
  let b = comp[k]
  echo extreme $&k plain_ps $&a comp_ps $&b
  let k = k + 1
end
quit
.endc

.end
