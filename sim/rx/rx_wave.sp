rx_wave : rx and dcc_pulse edges split in place, SSTL_18 and SSTL_15
* ------------------------------------------------------------------
* rx_wave.sp : rx and dcc_pulse skew apart, with rx inner nodes
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice

.param period = 2.5n
.param ramp   = 0.3n
.csparam per={period}
.csparam supply={vdd}
.csparam edge={ramp}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad and reference
* ------------------------------------------------------------------
* rx has its own source so that its power excludes dcc_pulse
vrx     vdd_rx    0         {vdd}
vcore   vdd_core  0         {vdd}

* Placeholder waveform. The control section writes the pad PWL before a run.
vdqs    dqs_src   0         pwl(0 0.9 1n 0.9)
rdqs    dqs_src   dqs_in    50
cpad    dqs_in    0         1p

vvref   vref_src  0         0.9
rvref   vref_src  vref      100
cvref   vref      0         2p
vgate   gate      0         {vdd}

* ------------------------------------------------------------------
* rx, dcc_pulse and the slave cell as placed
* ------------------------------------------------------------------
xrx     dqs_in vref rx_out vdd_rx 0 rx
xpulse  rx_out gate slave_in vdd_core 0 dcc_pulse
xslave  slave_in 0 0 0 0 0 0 0 0 slave_out vdd_core 0 dcdl_cell
cslave  slave_in 0 2.5f

.control
let half   = supply/2
let cycles = 3
let step   = per/400
let stop   = (2 + cycles)*per

* ------------------------------------------------------------------
* SSTL_18 then SSTL_15, edges of the second strobe period
* ------------------------------------------------------------------
let s = 0
foreach suffix 18 15
  if s = 0
    let v_low  = 0.4
    let v_high = 1.4
  else
    let v_low  = 0.35
    let v_high = 1.15
  end
  let v_mid = (v_low + v_high)/2
  alter @vvref[dc] = $&v_mid
  set pad = ( 0 $&v_mid 0.2e-09 $&v_mid 0.5e-09 $&v_low )
  let j = 0
  while j < cycles
    let rise_at  = (2 + j)*per
    let fall_at  = rise_at + 0.5*per
    let rise_beg = rise_at - edge
    let rise_end = rise_at + edge
    let fall_beg = fall_at - edge
    let fall_end = fall_at + edge
    set pad = ( $pad $&rise_beg $&v_low $&rise_end $&v_high $&fall_beg $&v_high $&fall_end $&v_low )
    let j = j + 1
  end
  alter @vdqs[pwl] = [ $pad ]

  save v(dqs_in) v(rx_out) v(xrx.stage) v(xrx.bias) v(xrx.ptail) v(xrx.ntail) v(slave_in) i(vrx)
  tran $&step $&stop 0 $&step

  let from   = 3*per
  let end_at = 4*per
  meas tran pad_rise when v(dqs_in)=$&v_mid rise=1 td=$&from
  meas tran rx_rise  when v(rx_out)=$&half rise=1 td=$&pad_rise
  meas tran pad_fall when v(dqs_in)=$&v_mid fall=1 td=$&pad_rise
  meas tran rx_fall  when v(rx_out)=$&half fall=1 td=$&pad_fall
  meas tran in_rise  when v(slave_in)=$&half rise=1 td=$&rx_rise
  meas tran in_fall  when v(slave_in)=$&half rise=1 td=$&rx_fall
  meas tran irx avg i(vrx) from=$&from to=$&end_at

  let rx_rise_ps    = 1e12*(rx_rise - pad_rise)
  let rx_fall_ps    = 1e12*(rx_fall - pad_fall)
  let rx_skew_ps    = rx_rise_ps - rx_fall_ps
  let pulse_rise_ps = 1e12*(in_rise - rx_rise)
  let pulse_fall_ps = 1e12*(in_fall - rx_fall)
  let pulse_skew_ps = pulse_rise_ps - pulse_fall_ps
  let front_skew_ps = rx_skew_ps + pulse_skew_ps
  let rx_power_uw   = -1e6*irx*supply
  foreach figure rx_rise_ps rx_fall_ps rx_skew_ps pulse_rise_ps pulse_fall_ps pulse_skew_ps front_skew_ps rx_power_uw
    let value = $figure
    echo $figure$suffix = $&value
  end

  * waveforms for a look at the stage node against its tails
  set wave_file = wave$suffix
  wrdata $wave_file v(dqs_in) v(xrx.stage) v(xrx.bias) v(xrx.ptail) v(xrx.ntail) v(rx_out)
  destroy all
  let s = s + 1
end
quit
.endc

.end
