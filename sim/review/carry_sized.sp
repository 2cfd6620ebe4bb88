* carry_sized : carries of the cell with the end NAND replicas sized
* ------------------------------------------------------------------
* carry.sp : steps at the carries of one loaded cell
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/sim/review/quiet_cells_sized.spice
.include $ROOT/sim/ripple/quiet_bias.spice

.param stop = 6n
.csparam supply={vdd}
.csparam stop_time={stop}

.option method=trap

* ------------------------------------------------------------------
* supply, launch edge and code
* ------------------------------------------------------------------
* Each cell is driven by a cell at code 0 and loaded by a cell input,
* as in the master line.
vsupply  vdd   0  {vdd}
vlaunch  src   0  pulse(0 {vdd} 0.3n 100p 100p 20n 40n)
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

xdrive  launch low low low low low low low low  in vdd 0 dcdl_cell
xcell   in b0 b1 b2 b3 b4 b5 b6 b7  out vdd 0 dcdl_cell
xnext   out b0 b1 b2 b3 b4 b5 b6 b7  next vdd 0 dcdl_cell

xbias    vdd quiet_high quiet_low bias_n 0 quiet_bias
xdrive_s launch low low low low low low low low  in_s vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcell_s  in_s  b0 b1 b2 b3 b4 b5 b6 b7 out_s  vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xnext_s  out_s b0 b1 b2 b3 b4 b5 b6 b7 next_s vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved

.control
let half = supply/2
let codes = vector(14)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 14
let codes[3] = 15
let codes[4] = 16
let codes[5] = 17
let codes[6] = 31
let codes[7] = 32
let codes[8] = 47
let codes[9] = 48
let codes[10] = 127
let codes[11] = 128
let codes[12] = 254
let codes[13] = 255
let plain = vector(14)
let starved = vector(14)
let run = 0
while run < 14
  let code = codes[run]
  let index = 0
  while index < 8
    let level = supply*(floor(code/2^index) - 2*floor(code/2^(index + 1)))
    alter vb$&index dc = $&level
    let index = index + 1
  end
  save v(in) v(out) v(in_s) v(out_s)
  tran 4p $&stop_time 0 8p
  meas tran cell_plain   trig v(in)   val=$&half rise=1 targ v(out)   val=$&half rise=1
  meas tran cell_starved trig v(in_s) val=$&half rise=1 targ v(out_s) val=$&half rise=1
  let plain[run] = 1e12*cell_plain
  let starved[run] = 1e12*cell_starved
  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
* Steps are in the endpoint LSB of the cell, span over 255.
let plain_lsb = (plain[13] - plain[0])/255
let starved_lsb = (starved[13] - starved[0])/255
let run = 0
while run < 14
  let code = codes[run]
  let p = plain[run]
  let s = starved[run]
  echo code $&code plain_ps $&p starved_ps $&s
  let run = run + 1
end
echo plain_lsb_ps $&plain_lsb starved_lsb_ps $&starved_lsb
foreach pair 3 6 8 10
  let low = $pair
  let high = $pair + 1
  let plain_dnl = (plain[high] - plain[low])/plain_lsb - 1
  let starved_dnl = (starved[high] - starved[low])/starved_lsb - 1
  let code = codes[low]
  echo carry_from $&code plain_dnl_lsb $&plain_dnl starved_dnl_lsb $&starved_dnl
end
let plain_fine_over_unit = (plain[3] - plain[0])/(plain[4] - plain[0])
let starved_fine_over_unit = (starved[3] - starved[0])/(starved[4] - starved[0])
echo fine_over_unit plain $&plain_fine_over_unit starved $&starved_fine_over_unit
quit
.endc

.end
