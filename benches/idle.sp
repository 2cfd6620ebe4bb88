idle : slave code steps with the strobe idle, edges at dqs_out
* ------------------------------------------------------------------
* idle.sp : slave code steps while dqs_gate is low
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option method=trap
.csparam supply={vdd}

* ------------------------------------------------------------------
* supply, pad, reference and gate
* ------------------------------------------------------------------
vsupply  vdd       0         {vdd}

* pad level, the SSTL_18 low level unless a run sets it (VTT is 0.9)
.param pad_idle = 0.4

vdqs     dqs_src   0         {pad_idle}
rdqs     dqs_src   dqs_in    50
cpad     dqs_in    0         1p

vvref    vref_src  0         0.9
rvref    vref_src  vref      100
cvref    vref      0         2p

vgate    gate_src  0         0
rgate    gate_src  dqs_gate  50

* ------------------------------------------------------------------
* slave code register, each bit through a kit buffer
* ------------------------------------------------------------------
* Placeholder levels. The control section writes every PWL before the run.
vcode0   code0     0         pwl(0 0 1n 0)
vcode1   code1     0         pwl(0 0 1n 0)
vcode2   code2     0         pwl(0 0 1n 0)
vcode3   code3     0         pwl(0 0 1n 0)
vcode4   code4     0         pwl(0 0 1n 0)
vcode5   code5     0         pwl(0 0 1n 0)
vcode6   code6     0         pwl(0 0 1n 0)
vcode7   code7     0         pwl(0 0 1n 0)

xbuf0    code0  0 0 vdd vdd  slave0  sky130_fd_sc_hd__buf_2
xbuf1    code1  0 0 vdd vdd  slave1  sky130_fd_sc_hd__buf_2
xbuf2    code2  0 0 vdd vdd  slave2  sky130_fd_sc_hd__buf_2
xbuf3    code3  0 0 vdd vdd  slave3  sky130_fd_sc_hd__buf_2
xbuf4    code4  0 0 vdd vdd  slave4  sky130_fd_sc_hd__buf_2
xbuf5    code5  0 0 vdd vdd  slave5  sky130_fd_sc_hd__buf_2
xbuf6    code6  0 0 vdd vdd  slave6  sky130_fd_sc_hd__buf_2
xbuf7    code7  0 0 vdd vdd  slave7  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* strobe path, as placed in joist_analog
* ------------------------------------------------------------------
xpath    dqs_in vref dqs_gate slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7
+        dqs_out vdd vdd 0 strobe_path
cload    dqs_out   0         100f

.save v(dqs_out) v(xpath.slave_out) v(xpath.xslave.coarse_out)

.control
let half      = supply/2
let code_edge = 50e-12
let settle    = 5e-9
let dwell     = 3e-9

* ------------------------------------------------------------------
* code sequence
* ------------------------------------------------------------------
* Each step below is taken from the code before it. Together they raise
* and drop every code bit, the carries of each coarse group among them.
compose codes values 63 64 63 128 72 128 127 128 0 64 0 255 0 15 16 15 79 80 31 32 191 192
let steps = length(codes) - 1
let stop  = settle + steps*dwell

let bit = 0
while bit < 8
  let level = supply*(floor(codes[0]/2^bit) - 2*floor(codes[0]/2^(bit + 1)))
  set wave = ( 0 $&level )
  let k = 1
  while k <= steps
    let level_next = supply*(floor(codes[k]/2^bit) - 2*floor(codes[k]/2^(bit + 1)))
    let step_at    = settle + (k - 1)*dwell
    let step_end   = step_at + code_edge
    set wave = ( $wave $&step_at $&level $&step_end $&level_next )
    let level = level_next
    let k = k + 1
  end
  alter vcode$&bit pwl = [ $wave ]
  let bit = bit + 1
end

* ------------------------------------------------------------------
* run and write
* ------------------------------------------------------------------
* A 20 ps ceiling ended some runs in a time-step failure at the stop time.
tran 10p $&stop 0 10p

echo from to start_s stop_s threshold_v > idle_steps.csv
let k = 1
while k <= steps
  let from_code = codes[k - 1]
  let to_code   = codes[k]
  let start     = settle + (k - 1)*dwell
  let finish    = start + dwell
  echo $&from_code $&to_code $&start $&finish $&half >> idle_steps.csv
  let k = k + 1
end

set wr_singlescale
set wr_vecnames
wrdata idle_wave.dat v(dqs_out) v(xpath.slave_out) v(xpath.xslave.coarse_out)
.endc

.end
