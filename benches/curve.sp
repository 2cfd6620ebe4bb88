* curve : code-delay curve of one cell, all 256 codes

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
.include $ROOT/spice/dcdl_cell.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option method=trap
.csparam supply={vdd}

* codes of this run, all of them unless the bench splits the sweep
.param first_code = 0
.param end_code   = 256
.csparam code_first={first_code}
.csparam code_end={end_code}

* 1 runs only both ends of each fine section (codes 16c and 16c + 15)
.param fine_ends = 0
.csparam ends_only={fine_ends}

* ------------------------------------------------------------------
* supply, launch edge and code bits
* ------------------------------------------------------------------
vsupply  vdd  0  {vdd}
vlaunch  src  0  pulse(0 {vdd} 0 100p 100p 20n 40n)
rsource  src  launch  50

* Each code bit comes from a DC level through a kit buffer. The switching
* fine node kicks the code lines through the transmission gates, and an
* ideal source would hide that. In the product each master bit leaves
* joist_logic through sky130_fd_sc_hd__clkdlybuf4s15_1, placed by the
* flow's hold repair, and runs to four cells and a 5 fF route; one buf_2
* shared by the two fine sections here gives a curve within 0.06 LSB of
* that (signoff/pending, code_bit_drive).
vb0  level0  0  0
vb1  level1  0  0
vb2  level2  0  0
vb3  level3  0  0
vb4  level4  0  0
vb5  level5  0  0
vb6  level6  0  0
vb7  level7  0  0

xbuf0  level0  0 0 vdd vdd  b0  sky130_fd_sc_hd__buf_2
xbuf1  level1  0 0 vdd vdd  b1  sky130_fd_sc_hd__buf_2
xbuf2  level2  0 0 vdd vdd  b2  sky130_fd_sc_hd__buf_2
xbuf3  level3  0 0 vdd vdd  b3  sky130_fd_sc_hd__buf_2
xbuf4  level4  0 0 vdd vdd  b4  sky130_fd_sc_hd__buf_2
xbuf5  level5  0 0 vdd vdd  b5  sky130_fd_sc_hd__buf_2
xbuf6  level6  0 0 vdd vdd  b6  sky130_fd_sc_hd__buf_2
xbuf7  level7  0 0 vdd vdd  b7  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* cell between a cell output and a cell input
* ------------------------------------------------------------------
* The driver is the fine section of a cell (the part of a cell that drives
* its output) and the load is a cell input stopped after its first stage.
* Leaving out the rest of both saves most of the run. The driver is set to
* the cell's own fine code, as in the line, because the edge a cell receives
* slows with the fine code of the cell before it.
xdrive  launch b0 b1 b2 b3 cell_in vdd 0 fine_delay
xcell   cell_in b0 b1 b2 b3 b4 b5 b6 b7 cell_out vdd 0 dcdl_cell
xload   cell_out b7 vdd 0 cell_load

.save v(cell_in) v(cell_out)

* ------------------------------------------------------------------
* code sweep
* ------------------------------------------------------------------
.control
echo code delay_ps > curve.csv
let half = supply/2

* Each run ends as soon as the output has passed 0.6 of the supply, a few
* steps after the measured crossing. The stop time, about four times the
* longest delay at tt, only bounds a run whose edge never arrives.
let stop_level = 0.6*supply
stop when v(cell_out) > $&stop_level
let stop = 10e-9

let code = code_first
while code < code_end
  let bit = 0
  while bit < 8
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end

  tran 5p $&stop 0 5p

  * a failed measure leaves the previous value, so mark it first
  let cell_delay = -1
  meas tran cell_delay trig v(cell_in) val=$&half rise=1 targ v(cell_out) val=$&half rise=1
  let delay_ps = cell_delay*1e12
  echo $&code $&delay_ps >> curve.csv

  * destroy all removes every vector of the transient plot, so the loop
  * goes on from the const plot
  setplot const
  destroy all
  let step = 1
  if ends_only > 0
    if code - 16*floor(code/16) = 0
      let step = 15
    end
  end
  let code = code + step
end
.endc

.end
