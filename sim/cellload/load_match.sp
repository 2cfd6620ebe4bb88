* load_match : one cell loaded by a whole coarse section and by cell_load

* ------------------------------------------------------------------
* load_match.sp : cell delay and load charge, two cell input loads
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice

.option method=trap
.csparam supply={vdd}

* ------------------------------------------------------------------
* supplies, launch edge and code bits
* ------------------------------------------------------------------
* Each load has its own supply, so the charge it draws on an edge is read
* apart from the cell's.
vsupply       vdd         0  {vdd}
vload_coarse  vdd_coarse  0  {vdd}
vload_first   vdd_first   0  {vdd}
vlaunch  src  0  pulse(0 {vdd} 0.1n 100p 100p 20n 40n)
rsource  src  launch  50

vb0  b0  0  0
vb1  b1  0  0
vb2  b2  0  0
vb3  b3  0  0
vb4  b4  0  0
vb5  b5  0  0
vb6  b6  0  0
vb7  b7  0  0

* ------------------------------------------------------------------
* cell with a coarse section as load
* ------------------------------------------------------------------
xdrive_coarse  launch 0 0 0 0 in_coarse vdd 0 fine_delay
xcell_coarse   in_coarse b0 b1 b2 b3 b4 b5 b6 b7 out_coarse vdd 0 dcdl_cell
xload_coarse   out_coarse 0 0 0 b7 end_coarse vdd_coarse 0 coarse_delay

* ------------------------------------------------------------------
* cell with cell_load as load
* ------------------------------------------------------------------
xdrive_first   launch 0 0 0 0 in_first vdd 0 fine_delay
xcell_first    in_first b0 b1 b2 b3 b4 b5 b6 b7 out_first vdd 0 dcdl_cell
xload_first    out_first b7 vdd_first 0 cell_load

.save v(in_coarse) v(out_coarse) v(in_first) v(out_first) i(vload_coarse) i(vload_first)

* ------------------------------------------------------------------
* codes around the carries
* ------------------------------------------------------------------
.control
let half = supply/2
foreach code 14 15 16 17 126 127 128 129 254 255
  let bit = 0
  while bit < 8
    let level = supply*(floor($code/2^bit) - 2*floor($code/2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end

  * The window holds the slowest cell at ss and the whole coarse load after it.
  tran 2p 8n 0 2p

  meas tran delay_coarse trig v(in_coarse) val=$&half rise=1 targ v(out_coarse) val=$&half rise=1
  meas tran delay_first  trig v(in_first)  val=$&half rise=1 targ v(out_first)  val=$&half rise=1
  meas tran charge_coarse integ i(vload_coarse) from=0 to=8n
  meas tran charge_first  integ i(vload_first)  from=0 to=8n
  let cell_ps = delay_coarse*1e12
  let change_ps = (delay_first - delay_coarse)*1e12
  let coarse_fc = -charge_coarse*1e15
  let first_fc = -charge_first*1e15
  echo cell_delay_ps_$code = $&cell_ps
  echo load_change_ps_$code = $&change_ps
  echo coarse_load_fc_$code = $&coarse_fc
  echo first_stage_fc_$code = $&first_fc
  destroy all
end
.endc

.end
