gate_window : dqs_gate falling across its window, wrong edges per case
* ------------------------------------------------------------------
* gate_window.sp : dqs_gate fall window on the placed strobe path
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice

.param period     = 2.5n
.param gate_shift = 0

.csparam per={period}
.csparam supply={vdd}
.csparam shift={gate_shift}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad, reference, gate and code
* ------------------------------------------------------------------
* Placeholder waveforms. The control section writes every PWL before a run.
vcore   vdd_core  0         {vdd}

vdqs    dqs_src   0         pwl(0 0.9 1n 0.9)
rdqs    dqs_src   dqs_in    50
cpad    dqs_in    0         1p

vvref   vref_src  0         pwl(0 0.9 1n 0.9)
rvref   vref_src  vref      100
cvref   vref      0         2p

vgate   gate_src  0         pwl(0 0 1n 0)
rgate   gate_src  dqs_gate  50

vb0     slave0    0         pwl(0 0 1n 0)
vb1     slave1    0         pwl(0 0 1n 0)
vb2     slave2    0         pwl(0 0 1n 0)
vb3     slave3    0         pwl(0 0 1n 0)
vb4     slave4    0         pwl(0 0 1n 0)
vb5     slave5    0         pwl(0 0 1n 0)
vb6     slave6    0         pwl(0 0 1n 0)
vb7     slave7    0         pwl(0 0 1n 0)

xpath   dqs_in vref dqs_gate slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7
+       dqs_out vdd_core vdd_core 0 strobe_path
cload   dqs_out   0         100f

.control
let half      = supply/2
let gate_edge = 100e-12

* ------------------------------------------------------------------
* slave code
* ------------------------------------------------------------------
* Largest code whose lone edge is at most T/4, as in the strobe bench.
alter @vvref[pwl] = [ 0 0.9 1 0.9 ]
alter @vdqs[pwl] = [ 0 0.4 0.3e-09 1.4 ]
alter @vgate[pwl] = [ 0 $&supply 1 $&supply ]
save v(xpath.slave_in) v(xpath.slave_out)
let quarter     = per/4
let search_stop = 1.0e-9 + 1.1*quarter
let stop_level  = 0.6*supply
stop when v(xpath.slave_out) > $&stop_level
let code = 0
let bit = 7
while bit >= 0
  let trial = code + 2^bit
  let index = 0
  while index < 8
    let level = supply*(floor(trial/2^index) - 2*floor(trial/2^(index + 1)))
    alter vb$&index pwl = [ 0 $&level 1 $&level ]
    let index = index + 1
  end
  tran 5p $&search_stop 0 5p
  let search_delay = 1
  meas tran search_delay trig v(xpath.slave_in) val=$&half rise=1 targ v(xpath.slave_out) val=$&half rise=1
  if search_delay <= quarter
    let code = trial
  end
  destroy all
  let bit = bit - 1
end
let index = 0
while index < 8
  let level = supply*(floor(code/2^index) - 2*floor(code/2^(index + 1)))
  alter vb$&index pwl = [ 0 $&level 1 $&level ]
  let index = index + 1
end
delete all
echo slave_code = $&code

* ------------------------------------------------------------------
* window plan
* ------------------------------------------------------------------
* One window per case: pad edge (200 or 600 ps), vref offset from the
* pad's centre (-30, 0, +30 mV) and gate fall after the last falling
* strobe edge (0, T/4, T/2, the last being the end of the postamble).
* vref moves while the gate is low, so rx toggles there once more. Ramps
* are half the pad edge, as in the strobe bench. A gate_shift moves the
* first gate fall earlier and the last later, outside the window, to
* measure its margins.
let cycles  = 2
let idle    = 3
if per > 3e-9
  let idle = 2
end
let first   = 2
let ramps   = vector(2)
let ramps[0] = 0.1e-9
let ramps[1] = 0.3e-9
let offsets = vector(3)
let offsets[0] = -0.03
let offsets[1] = 0
let offsets[2] = 0.03
let falls   = vector(3)
let falls[0] = 0
let falls[1] = 0.25
let falls[2] = 0.5
let windows = 18
let step    = per/150
let stop    = (first + windows*(cycles + idle))*per

* gate opens mid-preamble
set gate = ( 0 0 )
let w = 0
while w < windows
  let start     = first + w*(cycles + idle)
  let gate_fall = falls[w - 3*floor(w/3)]
  let gate_up   = (start - 0.5)*per
  let gate_up2  = gate_up + gate_edge
  let gate_down = (start + cycles - 0.5 + gate_fall)*per + shift*(4*gate_fall - 1)
  let gate_low2 = gate_down + gate_edge
  set gate = ( $gate $&gate_up 0 $&gate_up2 $&supply $&gate_down $&supply $&gate_low2 0 )
  let w = w + 1
end
alter @vgate[pwl] = [ $gate ]

let wrong_total = 0
let extra_total = 0
let width_min   = 1
let s = 0
while s < 2
  if s = 0
    let v_low  = 0.4
    let v_high = 1.4
    set standard = sstl18
  else
    let v_low  = 0.35
    let v_high = 1.15
    set standard = sstl15
  end
  let v_mid = (v_low + v_high)/2

  * pad idles at VTT, one period of preamble low, burst, half a period of postamble low
  set pad  = ( 0 $&v_mid )
  let vref_first = v_mid + offsets[0]
  set vref = ( 0 $&vref_first )
  let vref_last = vref_first
  let w = 0
  while w < windows
    let start     = first + w*(cycles + idle)
    let ramp      = ramps[floor(w/9)]
    let v_ref     = v_mid + offsets[floor(w/3) - 3*floor(w/9)]
    let ref_at    = (start - 1.5)*per
    let ref_at2   = ref_at + 0.1e-9
    set vref = ( $vref $&ref_at $&vref_last $&ref_at2 $&v_ref )
    let pre_start = (start - 1)*per - ramp
    let pre_low   = (start - 1)*per
    set pad = ( $pad $&pre_start $&v_mid $&pre_low $&v_low )
    let j = 0
    while j < cycles
      let rise_at  = (start + j)*per
      let fall_at  = rise_at + per/2
      let rise_beg = rise_at - ramp
      let rise_end = rise_at + ramp
      let fall_beg = fall_at - ramp
      let fall_end = fall_at + ramp
      set pad = ( $pad $&rise_beg $&v_low $&rise_end $&v_high $&fall_beg $&v_high $&fall_end $&v_low )
      let j = j + 1
    end
    let post_end  = (start + cycles)*per
    let post_idle = post_end + ramp
    set pad = ( $pad $&post_end $&v_low $&post_idle $&v_mid )
    let vref_last = v_ref
    let w = w + 1
  end
  alter @vdqs[pwl] = [ $pad ]
  alter @vvref[pwl] = [ $vref ]

  save v(dqs_out) v(xpath.slave_in)
  tran $&step $&stop 0 $&step

* ------------------------------------------------------------------
* edges of each window
* ------------------------------------------------------------------
  * Each window must give exactly the burst's rising and falling edges,
  * rising first, and end low. Pulses into the slave are counted apart.
  let w = 0
  while w < windows
    let start       = first + w*(cycles + idle)
    let window_from = (start - 0.5)*per
    let window_to   = (start + cycles + idle - 0.5)*per
    let rises = 0
    let drops = 0
    let pulses = 0
    let k = 1
    while k <= cycles + 2
      let out_rise = stop
      let out_fall = stop
      meas tran out_rise when v(dqs_out)=$&half rise=$&k td=$&window_from
      meas tran out_fall when v(dqs_out)=$&half fall=$&k td=$&window_from
      if out_rise < window_to
        let rises = rises + 1
      end
      if out_fall < window_to
        let drops = drops + 1
      end
      if k = 1
        let first_rise = out_rise
        let first_fall = out_fall
      end
      let k = k + 1
    end
    let k = 1
    while k <= 2*cycles + 2
      let in_rise = stop
      meas tran in_rise when v(xpath.slave_in)=$&half rise=$&k td=$&window_from
      if in_rise < window_to
        let pulses = pulses + 1
      end
      let k = k + 1
    end
    let last = 2*cycles
    let last_rise = 0
    let last_fall = 1
    meas tran last_rise when v(xpath.slave_in)=$&half rise=$&last td=$&window_from
    meas tran last_fall when v(xpath.slave_in)=$&half fall=1 td=$&last_rise
    let width = last_fall - last_rise
    if width < width_min
      let width_min = width
    end
    let wrong = abs(rises - cycles) + abs(drops - cycles)
    if first_fall < first_rise
      let wrong = wrong + 1
    end
    let extra = pulses - 2*cycles
    let wrong_total = wrong_total + wrong
    let extra_total = extra_total + abs(extra)
    let edge_ps  = 2e12*ramps[floor(w/9)]
    let vref_mv  = 1000*offsets[floor(w/3) - 3*floor(w/9)]
    let fall_pct = 100*falls[w - 3*floor(w/3)]
    let width_ps = 1e12*width
    echo case $standard edge_ps $&edge_ps vref_mv $&vref_mv gate_fall_pct_T $&fall_pct wrong $&wrong slave_pulses $&pulses last_width_ps $&width_ps
    let w = w + 1
  end
  destroy all
  let s = s + 1
end

let width_min_ps = 1e12*width_min
echo wrong_edges = $&wrong_total
echo wrong_pulses = $&extra_total
echo last_width_min_ps = $&width_min_ps
quit
.endc

.end
