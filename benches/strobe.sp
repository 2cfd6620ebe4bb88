strobe : DQS path from pad to dqs_out, duty, shortest phase and jitter
* ------------------------------------------------------------------
* strobe.sp : strobe path duty, phase and jitter bench
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice

.param period = 2.5n
.param ripple = 10m

.csparam per={period}
.csparam supply={vdd}
.csparam amplitude={ripple}

.option method=trap

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
* The ripple source sits in series with the IP supply only. The pad
* source, gate driver and code drivers stay on the clean level.
vcore   vdd_core  0         {vdd}
vripple vdd_ip    vdd_core  sin(0 {ripple} 10meg)

* ------------------------------------------------------------------
* pad, reference and gate
* ------------------------------------------------------------------
* Placeholder waveforms. The control section writes every PWL before a run.
vdqs    dqs_src   0         pwl(0 0.9 1n 0.9)
rdqs    dqs_src   dqs_in    50
cpad    dqs_in    0         1p

vvref   vref_src  0         0.9
rvref   vref_src  vref      100
cvref   vref      0         2p

vgate   gate_src  0         pwl(0 0 1n 0)
rgate   gate_src  dqs_gate  50

* slave code, from the controller register
vb0     slave0    0         pwl(0 0 1n 0)
vb1     slave1    0         pwl(0 0 1n 0)
vb2     slave2    0         pwl(0 0 1n 0)
vb3     slave3    0         pwl(0 0 1n 0)
vb4     slave4    0         pwl(0 0 1n 0)
vb5     slave5    0         pwl(0 0 1n 0)
vb6     slave6    0         pwl(0 0 1n 0)
vb7     slave7    0         pwl(0 0 1n 0)

* ------------------------------------------------------------------
* strobe path, as placed in joist_analog
* ------------------------------------------------------------------
xrx         dqs_in vref rx_out vdd_ip 0 rx
xpulse      rx_out dqs_gate slave_in vdd_ip 0 dcc_pulse
xslave      slave_in slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 slave_out vdd_ip 0 dcdl_cell
xtoggle     slave_out dqs_gate toggle_out vdd_ip 0 dcc_toggle
xbuffer     toggle_out dqs_out vdd_ip 0 strobe_buffer
xslave_load slave_out 0 0 0 0 0 0 0 slave7 slave_load_out vdd_ip 0 dcdl_cell

* routes
cslave_in   slave_in   0  5f
cslave_out  slave_out  0  5f
cslave0     slave0     0  2f
cslave1     slave1     0  2f
cslave2     slave2     0  2f
cslave3     slave3     0  2f
cslave4     slave4     0  2f
cslave5     slave5     0  2f
cslave6     slave6     0  2f
cslave7     slave7     0  2f

* strobe load
cload       dqs_out    0  100f

.control
let half       = supply/2
let code_edge  = 100e-12
let gate_edge  = 100e-12

* window plan, in strobe periods
let cycles     = 20
let idle       = 6
let windows    = 4
let first      = 2
let gate_falls = vector(4)
let gate_falls[0] = 0.5
let gate_falls[1] = 0
let gate_falls[2] = 0.25
let gate_falls[3] = 0.5

* ------------------------------------------------------------------
* slave code search
* ------------------------------------------------------------------
* Successive approximation on the slave delay alone, without ripple,
* for the largest code whose delay is at most T/4, as the loop dithers.
alter @vripple[sin] = [ 0 0 10meg ]
alter @vvref[dc] = 0.9
set pad = ( 0 0.4 1.5e-09 0.4 1.8e-09 1.4 )
alter @vdqs[pwl] = [ $pad ]
set gate = ( 0 0 0.5e-09 0 0.6e-09 $&supply )
alter @vgate[pwl] = [ $gate ]
save v(slave_in) v(slave_out)

* A trial whose edge has not left the cell by the end is too long.
let quarter     = per/4
let search_stop = 2.5e-9 + 2*quarter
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
  tran 2p $&search_stop 0 2p
  let search_delay = 1
  meas tran search_delay trig v(slave_in) val=$&half rise=1 targ v(slave_out) val=$&half rise=1
  if search_delay <= quarter
    let code = trial
  end
  destroy all
  let bit = bit - 1
end
let lock_code = code

* N to N+1 crosses the coarse carry (N = 16k+15) nearest the dither pair.
* Near the bottom of the range no carry lies within eight codes of the
* lock, and the dither pair itself is kept to hold the slave near T/4.
let code_low = 16*floor((lock_code - 15)/16 + 0.5) + 15
if code_low < 15
  let code_low = 15
end
if code_low > 239
  let code_low = 239
end
if abs(code_low - lock_code) > 8
  let code_low = lock_code
end
if code_low > 254
  let code_low = 254
end
let code_high = code_low + 1

* isolated edge through the slave at N and N+1, as the master sees it
let singles = vector(2)
let pick = 0
while pick < 2
  let trial = code_low + pick
  let index = 0
  while index < 8
    let level = supply*(floor(trial/2^index) - 2*floor(trial/2^(index + 1)))
    alter vb$&index pwl = [ 0 $&level 1 $&level ]
    let index = index + 1
  end
  tran 2p $&search_stop 0 2p
  let search_delay = 1
  meas tran search_delay trig v(slave_in) val=$&half rise=1 targ v(slave_out) val=$&half rise=1
  let singles[pick] = 1e12*search_delay
  destroy all
  let pick = pick + 1
end

* ------------------------------------------------------------------
* bursts with ripple, SSTL_18 then SSTL_15
* ------------------------------------------------------------------
alter @vripple[sin] = [ 0 $&amplitude 10meg ]
let step   = per/200
let total  = first + windows*(cycles + idle)
let stop   = total*per
let starts = vector(4)
let w = 0
while w < windows
  let starts[w] = first + w*(cycles + idle)
  let w = w + 1
end

* the code steps in the idle phase between the second and third windows
let code_time = (starts[2] - idle/2)*per
let index = 0
while index < 8
  let level_low  = supply*(floor(code_low/2^index) - 2*floor(code_low/2^(index + 1)))
  let level_high = supply*(floor(code_high/2^index) - 2*floor(code_high/2^(index + 1)))
  let code_end   = code_time + code_edge
  alter vb$&index pwl = [ 0 $&level_low $&code_time $&level_low $&code_end $&level_high ]
  let index = index + 1
end

* gate opens mid-preamble and falls across the postamble
let gate_high = supply
set gate = ( 0 0 )
let w = 0
while w < windows
  let gate_up   = (starts[w] - 0.5)*per
  let gate_up2  = gate_up + gate_edge
  let gate_down = (starts[w] + cycles - 1 + 0.5 + gate_falls[w])*per
  let gate_low2 = gate_down + gate_edge
  set gate = ( $gate $&gate_up 0 $&gate_up2 $&gate_high $&gate_down $&gate_high $&gate_low2 0 )
  let w = w + 1
end
alter @vgate[pwl] = [ $gate ]

let duties     = vector(2)
let jitters    = vector(2)
let phases     = vector(2)
let extras     = vector(2)
let probes     = vector(4)
let losts      = vector(2)
let edges      = windows*cycles
let s = 0
while s < 2
  if s = 0
    let v_low  = 0.4
    let v_high = 1.4
  else
    let v_low  = 0.35
    let v_high = 1.15
  end
  let v_mid = (v_low + v_high)/2
  alter @vvref[dc] = $&v_mid

  * pad: idle at VTT, one period of preamble low, bursts, half a period of postamble low
  let ramp = 0.3e-9
  set pad = ( 0 $&v_mid )
  let w = 0
  while w < windows
    let pre_start = (starts[w] - 1)*per - ramp
    let pre_low   = (starts[w] - 1)*per
    set pad = ( $pad $&pre_start $&v_mid $&pre_low $&v_low )
    let j = 0
    while j < cycles
      let rise_at  = (starts[w] + j)*per
      let fall_at  = rise_at + per/2
      let rise_beg = rise_at - ramp
      let rise_end = rise_at + ramp
      let fall_beg = fall_at - ramp
      let fall_end = fall_at + ramp
      set pad = ( $pad $&rise_beg $&v_low $&rise_end $&v_high $&fall_beg $&v_high $&fall_end $&v_low )
      let j = j + 1
    end
    let post_end  = (starts[w] + cycles)*per
    let post_idle = post_end + ramp
    set pad = ( $pad $&post_end $&v_low $&post_idle $&v_mid )
    let w = w + 1
  end
  alter @vdqs[pwl] = [ $pad ]

  save v(dqs_out) v(slave_in) v(slave_out)
  tran $&step $&stop 0 $&step

  * output edges against the source grid
  * low times count only inside a window, so the rest start at one period
  let errors = vector(edges)
  let highs  = vector(edges)
  let lows   = 0*vector(edges) + per
  let n = 0
  let w = 0
  let extra = 0
  let lost  = 0
  while w < windows
    let j = 0
    while j < cycles
      let count    = n + 1
      let out_rise = -1
      let out_fall = -1
      meas tran out_rise when v(dqs_out)=$&half rise=$&count
      meas tran out_fall when v(dqs_out)=$&half fall=$&count
      if out_fall < 0
        let lost = lost + 1
      end
      let errors[n] = out_rise - (starts[w] + j)*per
      let highs[n]  = out_fall - out_rise
      if j > 0
        let lows[n - 1] = out_rise - last_fall
      end
      let last_fall = out_fall
      let n = n + 1
      let j = j + 1
    end

    * no edge may leave the idle phase that follows
    let idle_from = last_fall + per/4
    if w < windows - 1
      let idle_to = (starts[w + 1] - 0.5)*per
    else
      let idle_to = stop
    end
    let idle_peak = 0
    meas tran idle_peak max v(dqs_out) from=$&idle_from to=$&idle_to
    if idle_peak > half
      let extra = extra + 1
    end
    let w = w + 1
  end

  let duties[s]  = 100*mean(highs)/per
  let jitters[s] = 1e12*(vecmax(errors) - vecmin(errors))
  let phases[s]  = 100*vecmin(highs)/per
  if vecmin(lows)/per*100 < phases[s]
    let phases[s] = 100*vecmin(lows)/per
  end
  let extras[s] = extra
  let losts[s]  = lost

  * slave delay mid-window at each code, for the pulses of both strobe edges
  if s = 0
    let p = 0
    while p < 4
      let window   = 1 + floor(p/2)
      let probe_at = (starts[window] + cycles/2 + (p - 2*floor(p/2))/2)*per
      let probe_in  = 0
      let probe_out = 0
      meas tran probe_in  when v(slave_in)=$&half  rise=1 td=$&probe_at
      meas tran probe_out when v(slave_out)=$&half rise=1 td=$&probe_in
      let probes[p] = 1e12*(probe_out - probe_in)
      let p = p + 1
    end
  end

  destroy all
  let s = s + 1
end

* worst of the two standards
let duty_sstl18   = duties[0]
let duty_sstl15   = duties[1]
let jitter_sstl18 = jitters[0]
let jitter_sstl15 = jitters[1]
let duty_worst    = duties[0]
if abs(duties[1] - 50) > abs(duties[0] - 50)
  let duty_worst = duties[1]
end
let jitter_worst  = vecmax(jitters)
let phase_worst   = vecmin(phases)
let extra_edges   = extras[0] + extras[1]
let lost_edges    = losts[0] + losts[1]

* ------------------------------------------------------------------
* duty error against the input, SSTL_18, clean supply
* ------------------------------------------------------------------
* Cases: 45 % duty, 55 % duty, and 50 % with a 0.3 ns rise and a 0.9 ns
* fall (full swing). Duty is taken at vref on the pad and at vdd/2 out.
alter @vripple[sin] = [ 0 0 10meg ]
alter @vvref[dc] = 0.9
let short_cycles = 8
let short_start  = 2
let short_stop   = (short_start + short_cycles + 2)*per
let gate_up      = (short_start - 0.5)*per
let gate_up2     = gate_up + gate_edge
let gate_down    = (short_start + short_cycles - 0.5)*per
let gate_low2    = gate_down + gate_edge
alter @vgate[pwl] = [ 0 0 $&gate_up 0 $&gate_up2 $&gate_high $&gate_down $&gate_high $&gate_low2 0 ]
let index = 0
while index < 8
  let level = supply*(floor(code_low/2^index) - 2*floor(code_low/2^(index + 1)))
  alter vb$&index pwl = [ 0 $&level 1 $&level ]
  let index = index + 1
end

let errors_in   = vector(3)
let lost_cycles = 0
let c = 0
while c < 3
  let duty_in   = 0.5
  let rise_ramp = 0.3e-9
  let fall_ramp = 0.3e-9
  if c = 0
    let duty_in = 0.45
  end
  if c = 1
    let duty_in = 0.55
  end
  if c = 2
    let rise_ramp = 0.15e-9
    let fall_ramp = 0.45e-9
  end
  let pre_start = (short_start - 1)*per - 0.3e-9
  let pre_low   = (short_start - 1)*per
  set pad = ( 0 0.9 $&pre_start 0.9 $&pre_low 0.4 )
  let j = 0
  while j < short_cycles
    let rise_at  = (short_start + j)*per
    let fall_at  = rise_at + duty_in*per
    let rise_beg = rise_at - rise_ramp
    let rise_end = rise_at + rise_ramp
    let fall_beg = fall_at - fall_ramp
    let fall_end = fall_at + fall_ramp
    set pad = ( $pad $&rise_beg 0.4 $&rise_end 1.4 $&fall_beg 1.4 $&fall_end 0.4 )
    let j = j + 1
  end
  let post_end  = (short_start + short_cycles)*per
  let post_idle = post_end + 0.3e-9
  set pad = ( $pad $&post_end 0.4 $&post_idle 0.9 )
  alter @vdqs[pwl] = [ $pad ]

  save v(dqs_in) v(dqs_out)
  tran $&step $&short_stop 0 $&step

  * mean high time over the middle six cycles
  * A lost pulse leaves the output at half rate, so its later edges are
  * missing. Each measure is marked first and a missing one is counted.
  let out_sum = 0
  let in_sum  = 0
  let found   = 0
  let pad_from = (short_start - 0.5)*per
  let j = 2
  while j < short_cycles
    let short_out_rise = -1
    let short_out_fall = -1
    meas tran short_out_rise when v(dqs_out)=$&half rise=$&j
    meas tran short_out_fall when v(dqs_out)=$&half fall=$&j
    meas tran short_in_rise  when v(dqs_in)=0.9 rise=$&j td=$&pad_from
    meas tran short_in_fall  when v(dqs_in)=0.9 fall=$&j td=$&pad_from
    if short_out_fall > 0
      let out_sum = out_sum + short_out_fall - short_out_rise
      let in_sum  = in_sum + short_in_fall - short_in_rise
      let found   = found + 1
    end
    let j = j + 1
  end
  let lost_cycles = lost_cycles + short_cycles - 2 - found
  let errors_in[c] = 0
  if found > 0
    let errors_in[c] = 100*(out_sum - in_sum)/found/per
  end
  destroy all
  let c = c + 1
end
let duty_error_45    = errors_in[0]
let duty_error_55    = errors_in[1]
let duty_error_edges = errors_in[2]
let duty_error_worst = errors_in[0]
if abs(errors_in[1]) > abs(duty_error_worst)
  let duty_error_worst = errors_in[1]
end
if abs(errors_in[2]) > abs(duty_error_worst)
  let duty_error_worst = errors_in[2]
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
let single_low      = singles[0]
let single_high     = singles[1]
let slave_rise_low  = probes[0]
let slave_fall_low  = probes[1]
let slave_rise_high = probes[2]
let slave_fall_high = probes[3]
echo lock_code = $&lock_code
echo code_low = $&code_low
echo slave_single_low_ps = $&single_low
echo slave_single_high_ps = $&single_high
echo slave_rise_low_ps = $&slave_rise_low
echo slave_fall_low_ps = $&slave_fall_low
echo slave_rise_high_ps = $&slave_rise_high
echo slave_fall_high_ps = $&slave_fall_high
echo extra_edges = $&extra_edges
echo lost_edges = $&lost_edges

* A lost output edge shifts every later count, so no burst figure is given.
if lost_edges = 0
  echo duty_sstl18_pct = $&duty_sstl18
  echo duty_sstl15_pct = $&duty_sstl15
  echo jitter_sstl18_ps = $&jitter_sstl18
  echo jitter_sstl15_ps = $&jitter_sstl15
  echo duty_pct = $&duty_worst
  echo min_phase_pct = $&phase_worst
  echo jitter_pp_ps = $&jitter_worst
end

echo duty_error_45_pct = $&duty_error_45
echo duty_error_55_pct = $&duty_error_55
echo duty_error_edges_pct = $&duty_error_edges
echo duty_error_pct = $&duty_error_worst
echo short_lost_cycles = $&lost_cycles
.endc

.end
