* fine_edges : rising and falling delay of one cell across its fine codes

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
.include $ROOT/spice/dcdl_cell.spice

.option method=trap
.csparam supply={vdd}

* ------------------------------------------------------------------
* supply, launch pulse and code bits
* ------------------------------------------------------------------
vsupply  vdd  0  {vdd}
vlaunch  src  0  pulse(0 {vdd} 0.2n 100p 100p 3n 20n)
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
* cell driven as placed
* ------------------------------------------------------------------
xdrive  launch b0 b1 b2 b3 cell_in vdd 0 fine_delay
xcell   cell_in b0 b1 b2 b3 b4 b5 b6 b7 cell_out vdd 0 dcdl_cell
xload   cell_out b7 vdd 0 cell_load

.save v(cell_in) v(cell_out)

* ------------------------------------------------------------------
* codes: both ends of the first two coarse settings and the lock pairs
* ------------------------------------------------------------------
.control
let half = supply/2
foreach code 0 6 7 8 15 16 24 25 31 32 43 44 47
  let bit = 0
  while bit < 8
    let level = supply*(floor($code/2^bit) - 2*floor($code/2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  tran 5p 8n 0 5p
  meas tran rise_s trig v(cell_in) val=$&half rise=1 targ v(cell_out) val=$&half rise=1
  meas tran fall_s trig v(cell_in) val=$&half fall=1 targ v(cell_out) val=$&half fall=1
  let rise_ps = rise_s*1e12
  let fall_ps = fall_s*1e12
  let skew_ps = rise_ps - fall_ps
  echo rise_c{$code}_ps = $&rise_ps
  echo fall_c{$code}_ps = $&fall_ps
  echo skew_c{$code}_ps = $&skew_ps
  setplot const
  destroy all
end
.endc

.end
