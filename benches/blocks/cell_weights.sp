* cell_weights : intrinsic delay and bit weights of one cell

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
.include $ROOT/spice/dcdl_cell.spice

.option method=trap
.csparam supply={vdd}

* ------------------------------------------------------------------
* supply, launch edge and code bits
* ------------------------------------------------------------------
vsupply  vdd  0  {vdd}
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
* cell between a cell output and a cell input
* ------------------------------------------------------------------
xdrive  launch 0 0 0 0 cell_in vdd 0 fine_delay
xcell   cell_in b0 b1 b2 b3 b4 b5 b6 b7 cell_out vdd 0 dcdl_cell
xload   cell_out b7 vdd 0 cell_load

.save v(cell_in) v(cell_out)

* ------------------------------------------------------------------
* code 0, then one bit at a time
* ------------------------------------------------------------------
.control
let half = supply/2
let delays = vector(9)

* Each run ends once the output is past three quarters of the supply. The
* stop time only bounds a run whose edge never arrives.
let stop_level = 0.75*supply
stop when v(cell_out) > $&stop_level

let index = 0
foreach bit none 0 1 2 3 4 5 6 7
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = 0
  alter vb4 dc = 0
  alter vb5 dc = 0
  alter vb6 dc = 0
  alter vb7 dc = 0
  if index > 0
    alter vb$bit dc = $&supply
  end
  tran 1p 3.5n 0 2p
  let cell_delay = -1
  meas tran cell_delay trig v(cell_in) val=$&half rise=1 targ v(cell_out) val=$&half rise=1
  let delays[index] = cell_delay*1e12
  destroy all
  let index = index + 1
end

let intrinsic = delays[0]
let added = delays - intrinsic
let fine0 = added[1]
let fine1 = added[2]
let fine2 = added[3]
let fine3 = added[4]
let coarse0 = added[5]
let coarse1 = added[6]
let coarse2 = added[7]
let coarse3 = added[8]
echo intrinsic_ps = $&intrinsic
echo coarse0_ps = $&coarse0
echo coarse1_ps = $&coarse1
echo coarse2_ps = $&coarse2
echo coarse3_ps = $&coarse3
echo fine0_ps = $&fine0
echo fine1_ps = $&fine1
echo fine2_ps = $&fine2
echo fine3_ps = $&fine3
.endc

.end
