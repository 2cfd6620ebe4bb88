* line : master line delay at code 0 and 255, and its supply droop

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/master_line.spice

.option method=trap
.csparam supply={vdd}

* ------------------------------------------------------------------
* supply, launch edge and code
* ------------------------------------------------------------------
vsupply  vdd   0  {vdd}
vlaunch  src   0  pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
rsource  src   launch  50

vlow   low   0  0
vb0    b0    0  0
vb1    b1    0  0
vb2    b2    0  0
vb3    b3    0  0
vb4    b4    0  0
vb5    b5    0  0
vb6    b6    0  0
vb7    b7    0  0

* ------------------------------------------------------------------
* line
* ------------------------------------------------------------------
* A cell at code 0 drives the line so that it sees a real cell output.
xdrive  launch low low low low low low low low  in vdd 0 dcdl_cell
xline   in b0 b1 b2 b3 b4 b5 b6 b7  out vdd 0 master_line

* detector latch set input and its route
xlatch_p set out vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n set out 0    0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
croute   out 0  10f
cset     set 0  1f

* ------------------------------------------------------------------
* shortest code, then longest
* ------------------------------------------------------------------
.save v(in) v(out)

.control
let half = supply/2

* search and droop values, set before the first run so that every run sees them
let lock_period = 2.5e-9
let search_stop = 0.2e-9 + 1.6*lock_period
let code        = 0
let bit         = 7
let trial       = 0
let index       = 0
let level       = 0
let pick        = 0
let droop_code  = 0
let delays      = vector(2)
let low_supply  = supply - 0.05
let low_half    = low_supply/2
let low_stop    = 0.75*low_supply

* Each run ends once the output is past three quarters of the supply. The
* stop time bounds a run whose edge never arrives, and its measure then fails.
let stop_level = 0.75*supply
stop when v(out) > $&stop_level

tran 2p 14n 0 10p
meas tran line_short_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
let min_delay_ns = line_short_s*1e9
echo min_delay_ns = $&min_delay_ns

foreach bit 0 1 2 3 4 5 6 7
  alter vb$bit dc = $&supply
end
tran 2p 14n 0 10p
meas tran line_long_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
let max_delay_ns = line_long_s*1e9
echo max_delay_ns = $&max_delay_ns

* ------------------------------------------------------------------
* supply droop at the code nearest 2.5 ns
* ------------------------------------------------------------------
* Largest code whose line is at most 2.5 ns, by successive approximation.
* A trial whose edge has not arrived by the stop time is too long.
while bit >= 0
  let trial = code + 2^bit
  let index = 0
  while index < 8
    let level = supply*(floor(trial/2^index) - 2*floor(trial/2^(index + 1)))
    alter vb$&index dc = $&level
    let index = index + 1
  end
  tran 2p $&search_stop 0 10p
  let search_s = 1
  meas tran search_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  if search_s <= lock_period
    let code = trial
    let delays[0] = search_s
    let delays[1] = 0
  else
    if bit = 0
      if search_s < search_stop
        let delays[1] = search_s
      end
    end
  end
  let bit = bit - 1
end

* line at that code and the next, then at that code 50 mV low
* The search has already run the code it settled on and, where its last
* trial failed, the code above, both with the same deck and stop. Only a
* code it did not run is run here.
let droop_code = code
while pick < 2
  if delays[pick] = 0
    let trial = droop_code + pick
    let index = 0
    while index < 8
      let level = supply*(floor(trial/2^index) - 2*floor(trial/2^(index + 1)))
      alter vb$&index dc = $&level
      let index = index + 1
    end
    tran 2p $&search_stop 0 10p
    meas tran line_code_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
    let delays[pick] = line_code_s
  end
  let pick = pick + 1
end

* The whole deck droops, launch and code bits included, as the chip's
* supply would.
let index = 0
while index < 8
  let level = low_supply*(floor(droop_code/2^index) - 2*floor(droop_code/2^(index + 1)))
  alter vb$&index dc = $&level
  let index = index + 1
end
alter vsupply dc = $&low_supply
alter @vlaunch[pulse] = [ 0 $&low_supply 0.2n 100p 100p 20n 40n ]
stop when v(out) > $&low_stop
tran 2p $&search_stop 0 10p
meas tran line_droop_s trig v(in) val=$&low_half rise=1 targ v(out) val=$&low_half rise=1

let droop_line_ps  = delays[0]*1e12
let droop_step_ps  = (delays[1] - delays[0])*1e12
let droop_move_ps  = (line_droop_s - delays[0])*1e12
let droop_move_lsb = droop_move_ps/droop_step_ps
echo droop_code = $&droop_code
echo droop_line_ps = $&droop_line_ps
echo droop_step_ps = $&droop_step_ps
echo droop_move_ps = $&droop_move_ps
echo droop_move_lsb = $&droop_move_lsb
.endc

.end
