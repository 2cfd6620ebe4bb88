rx_offset : rx static trip against vref, SSTL_18 and SSTL_15
* ------------------------------------------------------------------
* rx_offset.sp : rx input offset and bias levels at both vref
* ------------------------------------------------------------------

.csparam supply={vdd}

vrx     vdd_rx   0        {vdd}
vin     pad      0        0.9
vvref   vref     0        0.9
xrx     pad vref out vdd_rx 0 rx
cout    out      0        2f

.control
let half = supply/2
foreach vmid 0.9 0.75
  alter @vvref[dc] = $vmid

  * input-referred trip and the width of the transition
  let from = $vmid - 0.1
  let to   = $vmid + 0.1
  dc vin $&from $&to 0.0001
  meas dc trip    when v(out)=$&half
  meas dc trip_hi when v(out)=0.9*supply
  meas dc trip_lo when v(out)=0.1*supply
  let offset_mv = 1e3*(trip - $vmid)
  let window_mv = 1e3*(trip_hi - trip_lo)
  echo offset_mv_$vmid = $&offset_mv
  echo window_mv_$vmid = $&window_mv
  destroy all

  * levels with the pad at vref
  alter @vin[dc] = $vmid
  op
  let bias     = v(xrx.bias)
  let power_uw = -1e6*i(vrx)*supply
  echo bias_$vmid = $&bias
  echo power_uw_$vmid = $&power_uw
  destroy all
end
quit
.endc

.end
