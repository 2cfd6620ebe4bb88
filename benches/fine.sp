fine : fine section delay over its 16 codes, both edges
* ------------------------------------------------------------------
* fine.sp : fine section delay steps and DNL
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
* The coarse stage and the cell input are schematic fixtures, included
* here rather than listed as cells, because a listed cell with no layout
* leaves the row unmeasured.
.include $ROOT/build/netlist/coarse_delay.spice
.include $ROOT/build/netlist/cell_load.spice

.option method=trap
.csparam supply={vdd}

* ------------------------------------------------------------------
* supply, launch edge and codes
* ------------------------------------------------------------------
vsupply  vdd  0  {vdd}
vlaunch  src  0  pulse(0 {vdd} 0 100p 100p 20n 40n)
rsource  src  launch  50

vf0  f0  0  0
vf1  f1  0  0
vf2  f2  0  0
vf3  f3  0  0
vc0  c0  0  0
vc1  c1  0  0
vc2  c2  0  0
vc3  c3  0  0

* ------------------------------------------------------------------
* fine section between a coarse stage and a cell input
* ------------------------------------------------------------------
xcoarse  launch c0 c1 c2 c3 coarse_out vdd 0 coarse_delay
xfine    coarse_out f0 f1 f2 f3 fine_out vdd 0 fine_delay
xload    fine_out c3 vdd 0 cell_load

.save v(coarse_out) v(fine_out)

* ------------------------------------------------------------------
* code sweep
* ------------------------------------------------------------------
.control
echo coarse fine rise_ps fall_ps > fine.csv
let half      = supply/2
let high_stop = 0.6*supply
let low_stop  = 0.4*supply
let stop      = 10e-9

* both ends of the coarse range in the line
foreach coarse 0 15
  let bit = 0
  while bit < 4
    let level = supply*(floor($coarse/2^bit) - 2*floor($coarse/2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end

  let code = 0
  while code < 16
    let bit = 0
    while bit < 4
      let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
      alter vf$&bit dc = $&level
      let bit = bit + 1
    end

    * Each edge starts from its own operating point, as the single launched
    * edge of the line does, and its run ends a few steps past the output
    * crossing. The stop time only bounds an edge that never arrives.
    let rise_delay = -1
    delete all
    stop when v(fine_out) > $&high_stop
    alter @vlaunch[pulse] = [ 0 $&supply 0 100p 100p 20n 40n ]
    tran 5p $&stop 0 5p
    meas tran rise_delay trig v(coarse_out) val=$&half rise=1 targ v(fine_out) val=$&half rise=1
    setplot const
    destroy all

    let fall_delay = -1
    delete all
    stop when v(fine_out) < $&low_stop
    alter @vlaunch[pulse] = [ $&supply 0 0 100p 100p 20n 40n ]
    tran 5p $&stop 0 5p
    meas tran fall_delay trig v(coarse_out) val=$&half fall=1 targ v(fine_out) val=$&half fall=1
    setplot const
    destroy all

    let rise_ps = rise_delay*1e12
    let fall_ps = fall_delay*1e12
    echo $coarse $&code $&rise_ps $&fall_ps >> fine.csv
    let code = code + 1
  end
end
.endc

.end
