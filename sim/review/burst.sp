* burst : slave on the fed-forward bias against a cell on bias_n
* ------------------------------------------------------------------
* burst.sp : burst history and offset of the fed-forward slave
* ------------------------------------------------------------------

.include $ROOT/sim/review/quiet_cells_sized.spice
.include $ROOT/sim/ripple/quiet_bias.spice
.include $ROOT/sim/ripple/slave_bias.spice

.param code = 14
.param gap  = 30n
.func bit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i + 1))}
.csparam supply={vdd}
.csparam gap_time={gap}

.option method=trap

* ------------------------------------------------------------------
* supply, pulse trains and code
* ------------------------------------------------------------------
* Two pulses a 400 MHz period, 80 in the long read, then a gap and a
* BL8 burst of eight, both cells driven from the same source.
vsupply  vdd 0 {vdd}
vlong    long_src 0 pulse(0 {vdd} 5n 60p 60p 300p 1.25n 80)
vshort   train_src long_src pulse(0 {vdd} {105n + gap} 60p 60p 300p 1.25n 8)
rtrain   train_src train 50

vs0 s0 0 {vdd*bit(code,0)}
vs1 s1 0 {vdd*bit(code,1)}
vs2 s2 0 {vdd*bit(code,2)}
vs3 s3 0 {vdd*bit(code,3)}
vs4 s4 0 {vdd*bit(code,4)}
vs5 s5 0 {vdd*bit(code,5)}
vs6 s6 0 {vdd*bit(code,6)}
vs7 s7 0 {vdd*bit(code,7)}

* ------------------------------------------------------------------
* slave on bias_slave, a cell of the same code on bias_n
* ------------------------------------------------------------------
xbias    vdd quiet_high quiet_low bias_n 0 quiet_bias
xforward vdd bias_n bias_slave 0 slave_bias

xslave train s0 s1 s2 s3 s4 s5 s6 s7 slave_out vdd 0 quiet_high quiet_low bias_slave dcdl_cell_starved
xload  slave_out s7 vdd 0 quiet_high quiet_low bias_slave cell_load_starved
xcell  train s0 s1 s2 s3 s4 s5 s6 s7 cell_out vdd 0 quiet_high quiet_low bias_n dcdl_cell_starved
xcload cell_out s7 vdd 0 quiet_high quiet_low bias_n cell_load_starved
cslave_out slave_out 0 1.5f
ccell_out  cell_out  0 1.5f

.control
let half = supply/2
save v(train) v(slave_out) v(cell_out) v(bias_n) v(bias_slave)
let stop = 105e-9 + gap_time + 12e-9
tran 5p $&stop 0 40p

* ------------------------------------------------------------------
* every pulse of both trains
* ------------------------------------------------------------------
let count = 88
let slave = vector(count)
let cell = vector(count)
let k = 0
while k < count
  let from = 4.5e-9 + k*1.25e-9
  if k > 79
    let from = 104.5e-9 + gap_time + (k - 80)*1.25e-9
  end
  meas tran edge_in when v(train)=$&half rise=1 td=$&from
  meas tran edge_slave when v(slave_out)=$&half rise=1 td=$&edge_in
  meas tran edge_cell when v(cell_out)=$&half rise=1 td=$&edge_in
  let slave[k] = 1e12*(edge_slave - edge_in)
  let cell[k] = 1e12*(edge_cell - edge_in)
  let k = k + 1
end
let offset = slave - cell
let slave_first_ps = slave[0]
let slave_spread_ps = vecmax(slave) - vecmin(slave)
let cell_spread_ps = vecmax(cell) - vecmin(cell)
let offset_first_ps = offset[0]
let offset_max_ps = vecmax(offset)
let offset_min_ps = vecmin(offset)
meas tran slave_peak max v(bias_slave) from=5e-9 to=$&stop
meas tran slave_rest find v(bias_slave) at=4e-9
let bias_slave_rise_mv = 1e3*(slave_peak - slave_rest)
foreach figure slave_first_ps slave_spread_ps cell_spread_ps offset_first_ps offset_max_ps offset_min_ps bias_slave_rise_mv
  let value = $figure
  echo $figure = $&value
end
let k = 0
while k < count
  let slave_value = slave[k]
  let cell_value = cell[k]
  echo pulse $&k slave_ps $&slave_value cell_ps $&cell_value
  let k = k + 1
end
quit
.endc

.end
