strobe : DQS path from pad to dqs_out, duty, shortest phase and jitter
* ------------------------------------------------------------------
* strobe.sp : strobe path duty, phase and jitter bench
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice

.param period = 2.5n
.param ripple = 10m

.csparam per={period}
.csparam supply={vdd}
.csparam amplitude={ripple}

.option method=trap

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
* The ripple source feeds both rails of the path. The pad source, gate
* driver and code drivers stay on the clean level.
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

* Breakpoints that hold the step to at most 10 ps inside each burst
* window, so the run can take long steps while nothing switches.
vtick0  tick0     0         pulse(0 1 1 1p 1p 1p 4p 0)
vtick1  tick1     0         pulse(0 1 1 1p 1p 1p 4p 0)
vtick2  tick2     0         pulse(0 1 1 1p 1p 1p 4p 0)
vtick3  tick3     0         pulse(0 1 1 1p 1p 1p 4p 0)
vtick4  tick4     0         pulse(0 1 1 1p 1p 1p 4p 0)
vtick5  tick5     0         pulse(0 1 1 1p 1p 1p 4p 0)

* ------------------------------------------------------------------
* strobe path, as placed in joist_analog
* ------------------------------------------------------------------
xpath   dqs_in vref dqs_gate slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7
+       dqs_out vdd_ip vdd_ip 0 strobe_path
cload   dqs_out   0         100f

.control
let half       = supply/2
let code_edge  = 100e-12
let gate_edge  = 100e-12
let gate_high  = supply

* ------------------------------------------------------------------
* window plan, in strobe periods
* ------------------------------------------------------------------
* BL8 bursts half a ripple period apart. At 400 MHz the first two carry
* the lock pair, and the carry pair follows in four bursts (SSTL_18) or
* two (SSTL_15). The 250 MHz run serves the duty row alone and takes the
* lock pair only.
* The ripple runs from time zero and the first burst waits 1.2 us for it,
* so every burst meets its steady state. That is over seven time constants
* of the slower coupling section of comp_bias (about 140 ns at tt and
* 160 ns with high resistance, estimated from its resistor and capacitors).
let cycles  = 4
let settle  = 1.2e-6
let first   = floor(settle/per + 0.5) + 2
let spacing = floor(50e-9/per + 0.5)
let starts  = vector(6)
let w = 0
while w < 6
  let starts[w] = first + w*spacing
  let w = w + 1
end
let gate_falls = vector(6)
let gate_falls[0] = 0.5
let gate_falls[1] = 0
let gate_falls[2] = 0.25
let gate_falls[3] = 0.5
let gate_falls[4] = 0
let gate_falls[5] = 0.25

* The path's longest delay under the ripple falls at the third rising edge
* of the first burst, so with bursts half a ripple period apart every even
* burst meets the slowest phase and every odd one the fastest. The phase is
* the supply's trough until the ripple run below finds it, since the
* compensation stage can shift it. Only the first burst starts from a
* rested cell, and its first edge is the slowest through the slave, so it
* carries the longer code at the slowest phase.
let ripple_trough = (first + cycles/2)*per
let ripple_phase  = -90 - 360*10e6*ripple_trough

* ------------------------------------------------------------------
* slave code search
* ------------------------------------------------------------------
* Successive approximation on the slave delay alone, without ripple,
* for the largest code whose delay is at most T/4, as the loop dithers.
alter @vripple[sin] = [ 0 0 10meg ]
alter @vvref[dc] = 0.9
* The gate is open from the operating point on, so one pad edge from the
* start of the run is enough.
set pad = ( 0 0.4 0.3e-09 1.4 )
alter @vdqs[pwl] = [ $pad ]
set gate = ( 0 $&supply 1 $&supply )
alter @vgate[pwl] = [ $gate ]
save v(xpath.slave_in) v(xpath.slave_out)

* A trial whose edge has not left the cell by the end is too long. Trials
* end once the slave output is past 0.6 of the supply.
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
let lock_code = code

* ------------------------------------------------------------------
* lock pair and carry pair
* ------------------------------------------------------------------
* The lock pair is the code found and the next. The carry pair crosses
* the coarse carry (16k+15 to 16k+16) nearest the lock pair.
let lock_low = lock_code
if lock_low > 254
  let lock_low = 254
end
let carry_code = 16*floor((lock_low - 15)/16 + 0.5) + 15
if carry_code < 15
  let carry_code = 15
end
if carry_code > 239
  let carry_code = 239
end
let coincide = 0
if carry_code = lock_low
  let coincide = 1
end

* lone edge through the slave at the lock pair, as the master sees it
let lones = vector(2)
let pick = 0
while pick < 2
  let trial = lock_low + pick
  let index = 0
  while index < 8
    let level = supply*(floor(trial/2^index) - 2*floor(trial/2^(index + 1)))
    alter vb$&index pwl = [ 0 $&level 1 $&level ]
    let index = index + 1
  end
  tran 2p $&search_stop 0 2p
  let search_delay = 1
  meas tran search_delay trig v(xpath.slave_in) val=$&half rise=1 targ v(xpath.slave_out) val=$&half rise=1
  let lones[pick] = 1e12*search_delay
  destroy all
  let pick = pick + 1
end

* clears the stop condition, and the saves with it
delete all

* ------------------------------------------------------------------
* ripple term and slowest phase
* ------------------------------------------------------------------
* On the lock code, with the ripple settled and its trough at the first
* pad edge, sixteen pad edges 6.25 ns apart sample the path over one
* ripple period, rising edges every 45 degrees and falling edges between.
* The term is the larger peak-to-peak spread of the rising and of the
* falling delays. The rising edge with the longest delay sets the phase
* of the bursts.
let term_lost    = 0
let ripple_term  = 0
let sample_gap   = 6.25e-9
let sample_count = 16
let slow_sample  = 0
let slow_phase   = 0
if per < 3e-9
  save v(dqs_out)
  let index = 0
  while index < 8
    let level = supply*(floor(lock_low/2^index) - 2*floor(lock_low/2^(index + 1)))
    alter vb$&index pwl = [ 0 $&level 1 $&level ]
    let index = index + 1
  end
  set gate = ( 0 $&supply 1 $&supply )
  alter @vgate[pwl] = [ $gate ]

  let sample_from  = settle
  let sample_ramp  = 0.3e-9
  let sample_phase = -90 - 360*10e6*sample_from
  alter @vripple[sin] = [ 0 $&amplitude 10meg 0 0 $&sample_phase ]
  set pad = ( 0 0.4 )
  let k = 0
  while k < sample_count
    let edge_at  = sample_from + k*sample_gap
    let edge_beg = edge_at - sample_ramp
    let edge_end = edge_at + sample_ramp
    if k - 2*floor(k/2) = 0
      set pad = ( $pad $&edge_beg 0.4 $&edge_end 1.4 )
    else
      set pad = ( $pad $&edge_beg 1.4 $&edge_end 0.4 )
    end
    let k = k + 1
  end
  alter @vdqs[pwl] = [ $pad ]

  let sample_step  = per/200
  let sample_tick  = 2*sample_step
  let sample_width = 4*sample_tick
  let sample_stop  = sample_from + sample_count*sample_gap
  let tick_from    = sample_from - per
  let tick_count   = ceil((sample_stop - tick_from)/sample_width)
  alter vtick0 pulse = [ 0 1 $&tick_from $&sample_tick $&sample_tick $&sample_tick $&sample_width $&tick_count ]
  tran $&sample_step $&sample_stop 0 0.5e-9

  * Each delay runs from the pad edge to the next crossing of dqs_out,
  * whichever way the toggle turns, and is measured from the edge itself
  * to keep its digits.
  let delays = vector(sample_count)
  let k = 0
  while k < sample_count
    let edge_at = sample_from + k*sample_gap
    let sample_delay = -1
    meas tran sample_delay trig at=$&edge_at targ v(dqs_out) val=$&half cross=1 td=$&edge_at
    if sample_delay <= 0
      let term_lost = term_lost + 1
    end
    if sample_delay >= sample_gap
      let term_lost = term_lost + 1
    end
    let delays[k] = sample_delay
    let k = k + 1
  end

  let rise_top    = delays[0]
  let rise_bottom = delays[0]
  let fall_top    = delays[1]
  let fall_bottom = delays[1]
  let k = 0
  while k < sample_count
    if k - 2*floor(k/2) = 0
      if delays[k] > rise_top
        let rise_top    = delays[k]
        let slow_sample = k
      end
      if delays[k] < rise_bottom
        let rise_bottom = delays[k]
      end
    else
      if delays[k] > fall_top
        let fall_top = delays[k]
      end
      if delays[k] < fall_bottom
        let fall_bottom = delays[k]
      end
    end
    let k = k + 1
  end
  let ripple_term = 1e12*(rise_top - rise_bottom)
  if fall_top - fall_bottom > rise_top - rise_bottom
    let ripple_term = 1e12*(fall_top - fall_bottom)
  end
  let slow_phase   = 360*10e6*slow_sample*sample_gap
  let ripple_phase = -90 - 360*10e6*(ripple_trough - slow_sample*sample_gap)
  destroy all
  alter @vripple[sin] = [ 0 0 10meg ]
  delete all
end

* ------------------------------------------------------------------
* bursts with ripple, SSTL_18 then SSTL_15
* ------------------------------------------------------------------
* The lock pair runs its longer code, by the slave's lone edge, at the
* trough and its shorter code at the peak. Across a carry no lone edge
* tells which order is worse (the order changes between ss at 125 C and
* at -40 C), so at 400 MHz the SSTL_18 run takes the carry pair in both
* orders, and the SSTL_15 run takes the order that SSTL_18 found worse.
let lock_short = lock_low
let lock_long  = lock_low + 1
if lones[0] > lones[1]
  let lock_short = lock_low + 1
  let lock_long  = lock_low
end
let run_codes = vector(6)
let run_codes[0] = lock_long
let run_codes[1] = lock_short
let run_codes[2] = carry_code
let run_codes[3] = carry_code + 1
let run_codes[4] = carry_code + 1
let run_codes[5] = carry_code

alter @vripple[sin] = [ 0 $&amplitude 10meg 0 0 $&ripple_phase ]
let step   = per/200
let coarse = 0.5e-9
let ramp   = 0.3e-9

let duties        = vector(2)
let phases        = vector(2)
let wrongs        = vector(2)
let lock_jitters  = vector(2)
let carry_jitters = vector(2)
let order_spreads = vector(2)
let probes        = vector(6)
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

  let windows = 2
  if per < 3e-9
    let windows = 6 - 2*s
  end
  if s = 1
    if order_spreads[1] > order_spreads[0]
      let run_codes[2] = carry_code + 1
      let run_codes[3] = carry_code
    end
  end
  let edges = windows*cycles
  * The run ends two periods after the last burst, which is enough to
  * show an output left high.
  let stop = (starts[windows - 1] + cycles + 2)*per

  * Each code step falls midway through the idle phase before its burst.
  let index = 0
  while index < 8
    let level = supply*(floor(run_codes[0]/2^index) - 2*floor(run_codes[0]/2^(index + 1)))
    set wave = ( 0 $&level )
    let w = 1
    while w < windows
      let level_next = supply*(floor(run_codes[w]/2^index) - 2*floor(run_codes[w]/2^(index + 1)))
      let code_time  = (starts[w - 1] + cycles + starts[w] - 1)/2*per
      let code_end   = code_time + code_edge
      set wave = ( $wave $&code_time $&level $&code_end $&level_next )
      let level = level_next
      let w = w + 1
    end
    alter vb$&index pwl = [ $wave ]
    let index = index + 1
  end

  * gate opens mid-preamble and falls across the postamble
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

  * pad: idle at VTT, one period of preamble low, bursts, half a period of postamble low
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

  * Ticks every two steps, from a period before the preamble to well after
  * the last output edge. Ticks every four steps moved jitter_pp by 1.9 ps
  * at tt.
  let tick = 2*step
  let tick_width = 4*tick
  let tick_count = ceil((cycles + 4)*per/tick_width)
  let w = 0
  while w < 6
    let tick_from = (starts[w] - 2)*per
    if w >= windows
      let tick_from = 1
    end
    alter vtick$&w pulse = [ 0 1 $&tick_from $&tick $&tick $&tick $&tick_width $&tick_count ]
    let w = w + 1
  end

  save v(dqs_out) v(xpath.slave_in) v(xpath.slave_out)
  tran $&step $&stop 0 $&coarse

  * output edges against the source grid, rising on k T and falling on k T + T/2
  * Low times count only inside a window, so the rest start at one period.
  let rise_errors = vector(edges)
  let fall_errors = vector(edges)
  let highs = vector(edges)
  let lows  = 0*vector(edges) + per
  let n = 0
  let w = 0
  let wrong = 0
  while w < windows
    let window_from = (starts[w] - 0.5)*per
    let j = 0
    while j < cycles
      let count    = j + 1
      * Edges are timed from the window's start, since a measure keeps
      * seven digits, and a time past 1 us would keep only whole ps.
      let out_rise = -1
      let out_fall = -1
      meas tran out_rise trig at=$&window_from targ v(dqs_out) val=$&half rise=$&count td=$&window_from
      meas tran out_fall trig at=$&window_from targ v(dqs_out) val=$&half fall=$&count td=$&window_from
      if out_rise >= 0
        let out_rise = out_rise + window_from
      end
      if out_fall >= 0
        let out_fall = out_fall + window_from
      end
      if out_fall < 0
        let wrong = wrong + 1
        let out_fall = out_rise
      end
      let rise_errors[n] = out_rise - (starts[w] + j)*per
      let fall_errors[n] = out_fall - (starts[w] + j + 0.5)*per
      let highs[n] = out_fall - out_rise
      if j > 0
        let lows[n - 1] = out_rise - last_fall
      end
      let last_fall = out_fall
      let n = n + 1
      let j = j + 1
    end

    * A lost or extra pulse leaves the output high into the idle phase.
    let idle_from = last_fall + per/4
    if w < windows - 1
      let idle_to = (starts[w + 1] - 0.5)*per
    else
      let idle_to = stop
    end
    let idle_peak = 0
    meas tran idle_peak max v(dqs_out) from=$&idle_from to=$&idle_to
    if idle_peak > half
      let wrong = wrong + 1
    end
    let w = w + 1
  end

  * Peak-to-peak spread of the rising and of the falling edges over a
  * group of windows: the lock pair, the carry pair in either order, and
  * the carry pair in both. Where the pairs coincide, all windows count
  * for both.
  let group_from = vector(4)
  let group_to   = vector(4)
  let group_from[0] = 0
  let group_to[0]   = 2
  let group_from[1] = 2
  let group_to[1]   = 4
  let group_from[2] = 4
  let group_to[2]   = 6
  let group_from[3] = 2
  let group_to[3]   = windows
  if coincide = 1
    let group_from[0] = 0
    let group_to[0]   = windows
    let group_from[3] = 0
  end
  let groups = 1
  if windows > 2
    let groups = 4
  end
  let spreads = vector(4)
  let g = 0
  while g < groups
    let n_from = group_from[g]*cycles
    let n_to   = group_to[g]*cycles
    if n_to > edges
      let n_to = edges
    end
    if n_from < n_to
      let rise_top    = rise_errors[n_from]
      let rise_bottom = rise_errors[n_from]
      let fall_top    = fall_errors[n_from]
      let fall_bottom = fall_errors[n_from]
      let n = n_from
      while n < n_to
        if rise_errors[n] > rise_top
          let rise_top = rise_errors[n]
        end
        if rise_errors[n] < rise_bottom
          let rise_bottom = rise_errors[n]
        end
        if fall_errors[n] > fall_top
          let fall_top = fall_errors[n]
        end
        if fall_errors[n] < fall_bottom
          let fall_bottom = fall_errors[n]
        end
        let n = n + 1
      end
      let spreads[g] = 1e12*(rise_top - rise_bottom)
      if fall_top - fall_bottom > rise_top - rise_bottom
        let spreads[g] = 1e12*(fall_top - fall_bottom)
      end
    end
    let g = g + 1
  end
  let lock_jitters[s]  = spreads[0]
  let carry_jitters[s] = spreads[3]
  if s = 0
    let order_spreads[0] = spreads[1]
    let order_spreads[1] = spreads[2]
  end

  let duties[s] = 100*mean(highs)/per
  let phases[s] = 100*vecmin(highs)/per
  if vecmin(lows)/per*100 < phases[s]
    let phases[s] = 100*vecmin(lows)/per
  end
  let wrongs[s] = wrong

  * slave delay mid-burst for the pulse of the rising strobe edge
  if s = 0
    let w = 0
    while w < windows
      let probe_at  = (starts[w] + cycles/2)*per
      let probe_in  = 0
      let probe_out = 0
      meas tran probe_in  when v(xpath.slave_in)=$&half  rise=1 td=$&probe_at
      meas tran probe_out trig v(xpath.slave_in) val=$&half rise=1 td=$&probe_at targ v(xpath.slave_out) val=$&half rise=1 td=$&probe_in
      let probes[w] = 1e12*probe_out
      let w = w + 1
    end
  end

  destroy all
  let s = s + 1
end

* ------------------------------------------------------------------
* duty error against the input, SSTL_18, clean supply
* ------------------------------------------------------------------
* Cases: 45 % and 55 % input duty, 200 ps input edges, and vref 30 mV
* above the pad's centre. Duty is taken at 0.9 V on the pad and at vdd/2
* on dqs_out, over cycles three and four of a five-cycle burst. They run
* at 400 MHz only, on the lock code, to keep the 250 MHz run short.
let short_cycles = 5
let short_start  = 2
* The run ends with the fifth pad cycle, well after the fourth output fall.
let short_stop   = (short_start + short_cycles)*per
let gate_up      = (short_start - 0.5)*per
let gate_up2     = gate_up + gate_edge
let gate_down    = (short_start + short_cycles - 0.5)*per
let gate_low2    = gate_down + gate_edge
alter @vgate[pwl] = [ 0 0 $&gate_up 0 $&gate_up2 $&gate_high $&gate_down $&gate_high $&gate_low2 0 ]
let index = 0
while index < 8
  let level = supply*(floor(lock_low/2^index) - 2*floor(lock_low/2^(index + 1)))
  alter vb$&index pwl = [ 0 $&level 1 $&level ]
  let index = index + 1
end

alter @vripple[sin] = [ 0 0 10meg ]
let errors_in   = vector(4)
let lost_cycles = 0
let burst_clean = 0
let c = 0
if per > 3e-9
  let c = 4
end
while c < 4
  let duty_in = 0.5
  let edge    = 0.3e-9
  let v_ref   = 0.9
  if c = 0
    let duty_in = 0.45
  end
  if c = 1
    let duty_in = 0.55
  end
  if c = 2
    let edge = 0.1e-9
  end
  if c = 3
    let v_ref = 0.93
  end
  alter @vvref[dc] = $&v_ref
  let pre_start = (short_start - 1)*per - edge
  let pre_low   = (short_start - 1)*per
  set pad = ( 0 0.9 $&pre_start 0.9 $&pre_low 0.4 )
  let j = 0
  while j < short_cycles
    let rise_at  = (short_start + j)*per
    let fall_at  = rise_at + duty_in*per
    let rise_beg = rise_at - edge
    let rise_end = rise_at + edge
    let fall_beg = fall_at - edge
    let fall_end = fall_at + edge
    set pad = ( $pad $&rise_beg 0.4 $&rise_end 1.4 $&fall_beg 1.4 $&fall_end 0.4 )
    let j = j + 1
  end
  let post_end  = (short_start + short_cycles)*per
  let post_idle = post_end + edge
  set pad = ( $pad $&post_end 0.4 $&post_idle 0.9 )
  alter @vdqs[pwl] = [ $pad ]

  save v(dqs_in) v(dqs_out) v(xpath.slave_in) v(xpath.slave_out)
  tran $&step $&short_stop 0 $&step

  * A lost pulse leaves the output at half rate, so its later edges are
  * missing. Each measure is marked first and a missing one is counted.
  let out_sum  = 0
  let in_sum   = 0
  let found    = 0
  let pad_from = (short_start - 0.5)*per
  let j = 3
  while j < 5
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
  let lost_cycles = lost_cycles + 2 - found
  let errors_in[c] = 0
  if found > 0
    let errors_in[c] = 100*(out_sum - in_sum)/found/per
  end

  * Burst history takes the in-burst slave delay from the 50 % case, on
  * the pulse of the fourth rising strobe edge. The slave sees only the
  * pulse that dcc_pulse shapes, so the faster pad edges do not move it.
  if c = 2
    let probe_at  = (short_start + 3)*per
    let probe_in  = 0
    let probe_out = 0
    meas tran probe_in  when v(xpath.slave_in)=$&half  rise=1 td=$&probe_at
    meas tran probe_out when v(xpath.slave_out)=$&half rise=1 td=$&probe_in
    let burst_clean = 1e12*(probe_out - probe_in)
    if probe_out <= probe_in
      let term_lost = term_lost + 1
    end
  end

  destroy all
  let c = c + 1
end

* ------------------------------------------------------------------
* gate window, SSTL_18 then SSTL_15, clean supply
* ------------------------------------------------------------------
* One run for each standard and each side of vref (30 mV below and above
* the pad's centre), with 200 ps pad edges on the lock code. Each run has
* two BL8 bursts, and dqs_gate falls at either end of its window: the
* last falling strobe edge in the first and the end of the postamble,
* where the pad returns to VTT, in the second. They run at 400 MHz only.
let gate_cycles = 4
let gate_idle   = 3
let gate_bursts = 2
let gate_ramp   = 0.1e-9
let gate_stop   = (short_start + gate_bursts*(gate_cycles + gate_idle) - 0.5)*per
* These runs count edges and time none, so they take twice the burst
* runs' step. At ss this halves their cost and moves no edge by 10 ps.
let gate_step   = per/100

set gate = ( 0 0 )
let b = 0
while b < gate_bursts
  let start     = short_start + b*(gate_cycles + gate_idle)
  let gate_up   = (start - 0.5)*per
  let gate_up2  = gate_up + gate_edge
  let gate_down = (start + gate_cycles - 0.5 + 0.5*b)*per
  let gate_low2 = gate_down + gate_edge
  set gate = ( $gate $&gate_up 0 $&gate_up2 $&gate_high $&gate_down $&gate_high $&gate_low2 0 )
  let b = b + 1
end
alter @vgate[pwl] = [ $gate ]

let gate_wrongs = 0*vector(2)
let gate_runs = 0
if per < 3e-9
  let gate_runs = 4
end
let r = 0
while r < gate_runs
  let s    = floor(r/2)
  let side = r - 2*s
  if s = 0
    let v_low  = 0.4
    let v_high = 1.4
  else
    let v_low  = 0.35
    let v_high = 1.15
  end
  let v_mid = (v_low + v_high)/2
  let v_ref = v_mid - 0.03 + 0.06*side
  alter @vvref[dc] = $&v_ref

  set pad = ( 0 $&v_mid )
  let b = 0
  while b < gate_bursts
    let start     = short_start + b*(gate_cycles + gate_idle)
    let pre_start = (start - 1)*per - gate_ramp
    let pre_low   = (start - 1)*per
    set pad = ( $pad $&pre_start $&v_mid $&pre_low $&v_low )
    let j = 0
    while j < gate_cycles
      let rise_at  = (start + j)*per
      let fall_at  = rise_at + per/2
      let rise_beg = rise_at - gate_ramp
      let rise_end = rise_at + gate_ramp
      let fall_beg = fall_at - gate_ramp
      let fall_end = fall_at + gate_ramp
      set pad = ( $pad $&rise_beg $&v_low $&rise_end $&v_high $&fall_beg $&v_high $&fall_end $&v_low )
      let j = j + 1
    end
    let post_end  = (start + gate_cycles)*per
    let post_idle = post_end + gate_ramp
    set pad = ( $pad $&post_end $&v_low $&post_idle $&v_mid )
    let b = b + 1
  end
  alter @vdqs[pwl] = [ $pad ]

  save v(dqs_out)
  tran $&gate_step $&gate_stop 0 $&gate_step

  * Every window must hold exactly the burst's rising and falling edges,
  * rising first. Edges are searched one past the burst to catch an extra
  * pulse, and an edge not found counts as missing.
  let b = 0
  while b < gate_bursts
    let start       = short_start + b*(gate_cycles + gate_idle)
    let window_from = (start - 0.5)*per
    let window_to   = (start + gate_cycles + gate_idle - 0.5)*per
    let rises = 0
    let drops = 0
    let k = 1
    while k <= gate_cycles + 1
      let window_rise = 2*gate_stop
      let window_fall = 2*gate_stop
      meas tran window_rise when v(dqs_out)=$&half rise=$&k td=$&window_from
      meas tran window_fall when v(dqs_out)=$&half fall=$&k td=$&window_from
      if window_rise < window_to
        let rises = rises + 1
      end
      if window_fall < window_to
        let drops = drops + 1
      end
      if k = 1
        let first_rise = window_rise
        let first_fall = window_fall
      end
      let k = k + 1
    end
    let gate_wrongs[side] = gate_wrongs[side] + abs(rises - gate_cycles) + abs(drops - gate_cycles)
    if first_fall <= first_rise
      let gate_wrongs[side] = gate_wrongs[side] + 1
    end
    let b = b + 1
  end

  destroy all
  let r = r + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
let lone_lock        = lones[0]
let lone_lock_next   = lones[1]
let code_step        = lones[1] - lones[0]
let burst_history    = lones[0] - burst_clean
let duty_sstl18      = duties[0]
let duty_sstl15      = duties[1]
let phase_sstl18     = phases[0]
let phase_sstl15     = phases[1]
let wrong_edges      = wrongs[0] + wrongs[1]
let duty_error_45    = errors_in[0]
let duty_error_55    = errors_in[1]
let duty_error_edges = errors_in[2]
let duty_error_vref  = errors_in[3]

* worst of the two standards and of the two pairs
let duty_worst = duties[0]
if abs(duties[1] - 50) > abs(duties[0] - 50)
  let duty_worst = duties[1]
end
let phase_worst  = vecmin(phases)
let jitter_lock  = vecmax(lock_jitters)
let jitter_carry = vecmax(carry_jitters)
let jitter_worst = jitter_lock
if jitter_carry > jitter_worst
  let jitter_worst = jitter_carry
end

* A lost or extra output edge makes every burst figure meaningless, so
* the row figures are then set to fail: no duty, no phase, a whole period.
if wrong_edges > 0
  let duty_worst   = 0
  let phase_worst  = 0
  let jitter_worst = 1e12*per
end

let lock_trough        = run_codes[0]
let lock_peak          = run_codes[1]
let slave_lock_trough  = probes[0]
let slave_lock_peak    = probes[1]
let jitter_lock_sstl18 = lock_jitters[0]
let jitter_lock_sstl15 = lock_jitters[1]
echo lock_code = $&lock_code
echo wrong_edges = $&wrong_edges
echo duty_sstl18_pct = $&duty_sstl18
echo duty_sstl15_pct = $&duty_sstl15
echo min_phase_sstl18_pct = $&phase_sstl18
echo min_phase_sstl15_pct = $&phase_sstl15
echo duty_pct = $&duty_worst
echo min_phase_pct = $&phase_worst
echo lock_code_peak = $&lock_peak
echo lock_code_trough = $&lock_trough
echo slave_lone_lock_ps = $&lone_lock
echo slave_lone_lock_next_ps = $&lone_lock_next
echo slave_burst_lock_peak_ps = $&slave_lock_peak
echo slave_burst_lock_trough_ps = $&slave_lock_trough
echo jitter_lock_sstl18_ps = $&jitter_lock_sstl18
echo jitter_lock_sstl15_ps = $&jitter_lock_sstl15
echo jitter_lock_pair_ps = $&jitter_lock
if per < 3e-9
  let slave_carry_trough      = probes[2]
  let slave_carry_next_peak   = probes[3]
  let slave_carry_next_trough = probes[4]
  let slave_carry_peak        = probes[5]
  let jitter_carry_first      = order_spreads[0]
  let jitter_carry_second     = order_spreads[1]
  let jitter_carry_sstl18     = carry_jitters[0]
  let jitter_carry_sstl15     = carry_jitters[1]
  let sstl15_carry_peak       = run_codes[3]
  echo carry_code = $&carry_code
  echo slave_burst_carry_peak_ps = $&slave_carry_peak
  echo slave_burst_carry_trough_ps = $&slave_carry_trough
  echo slave_burst_carry_next_peak_ps = $&slave_carry_next_peak
  echo slave_burst_carry_next_trough_ps = $&slave_carry_next_trough
  echo jitter_carry_low_trough_ps = $&jitter_carry_first
  echo jitter_carry_high_trough_ps = $&jitter_carry_second
  echo sstl15_carry_code_peak = $&sstl15_carry_peak
  echo jitter_carry_sstl18_ps = $&jitter_carry_sstl18
  echo jitter_carry_sstl15_ps = $&jitter_carry_sstl15
  echo jitter_carry_pair_ps = $&jitter_carry
  echo jitter_pp_ps = $&jitter_worst
  echo duty_error_45_pct = $&duty_error_45
  echo duty_error_55_pct = $&duty_error_55
  echo duty_error_edges_pct = $&duty_error_edges
  echo duty_error_vref_pct = $&duty_error_vref
  echo short_lost_cycles = $&lost_cycles
  echo term_lost_edges = $&term_lost
  if term_lost = 0
    echo ripple_term_ps = $&ripple_term
    echo slowest_phase_deg = $&slow_phase
    echo code_step_ps = $&code_step
    echo burst_history_ps = $&burst_history
  end
  let wrong_low  = gate_wrongs[0]
  let wrong_high = gate_wrongs[1]
  echo wrong_edges_vref_low = $&wrong_low
  echo wrong_edges_vref_high = $&wrong_high
end
.endc

.end
