strobe_duty : strobe path with a continuous strobe at one input duty
* ------------------------------------------------------------------
* strobe_duty.sp : path edges at one input duty and code
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice

.param period  = 2.5n
.param duty_in = 0.5
.param code    = 31
.param ramp    = 0.3n
.func  bit(value, index) {floor(value/2^index) - 2*floor(value/2^(index + 1))}

.option method=trap

* ------------------------------------------------------------------
* supplies, pad, reference and gate
* ------------------------------------------------------------------
vcore   vdd_ip    0         {vdd}

vdqs    dqs_src   0         pulse(0.4 1.4 {2*period - ramp} {2*ramp} {2*ramp} {duty_in*period - 2*ramp} {period})
rdqs    dqs_src   dqs_in    50
cpad    dqs_in    0         1p

vvref   vref_src  0         0.9
rvref   vref_src  vref      100
cvref   vref      0         2p

vgate   gate_src  0         pwl(0 0 {1.5*period} 0 {1.5*period + 100p} {vdd})
rgate   gate_src  dqs_gate  50

vb0     slave0    0         {vdd*bit(code, 0)}
vb1     slave1    0         {vdd*bit(code, 1)}
vb2     slave2    0         {vdd*bit(code, 2)}
vb3     slave3    0         {vdd*bit(code, 3)}
vb4     slave4    0         {vdd*bit(code, 4)}
vb5     slave5    0         {vdd*bit(code, 5)}
vb6     slave6    0         {vdd*bit(code, 6)}
vb7     slave7    0         {vdd*bit(code, 7)}

* ------------------------------------------------------------------
* strobe path
* ------------------------------------------------------------------
xrx         dqs_in vref rx_out vdd_ip 0 rx
xpulse      rx_out dqs_gate slave_in vdd_ip 0 dcc_pulse
xslave      slave_in slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 slave_out vdd_ip 0 dcdl_cell
xtoggle     slave_out dqs_gate toggle_out vdd_ip 0 dcc_toggle
xbuffer     toggle_out dqs_out vdd_ip 0 strobe_buffer
xslave_load slave_out 0 0 0 0 0 0 0 slave7 slave_load_out vdd_ip 0 dcdl_cell

cslave_in   slave_in   0  5f
cslave_out  slave_out  0  5f
cload       dqs_out    0  100f

.save v(dqs_in) v(rx_out) v(slave_in) v(slave_out) v(dqs_out)
.tran 10p {9*period} 0 10p

.csparam per={period}
.csparam supply={vdd}

* ------------------------------------------------------------------
* edges after the sixth input rise
* ------------------------------------------------------------------
.control
run
let half  = supply/2
let tfrom = 5.6*per
meas tran pad_rise    when v(dqs_in)=0.9 rise=1 td=$&tfrom
meas tran rx_rise     when v(rx_out)=$&half rise=1 td=$&pad_rise
meas tran rx_fall     when v(rx_out)=$&half fall=1 td=$&rx_rise
meas tran pulse_rise  when v(slave_in)=$&half rise=1 td=$&rx_rise
meas tran pulse_fall  when v(slave_in)=$&half fall=1 td=$&pulse_rise
meas tran cell_rise   when v(slave_out)=$&half rise=1 td=$&pulse_rise
meas tran cell_fall   when v(slave_out)=$&half fall=1 td=$&cell_rise
meas tran out_rise    when v(dqs_out)=$&half rise=1 td=$&tfrom
meas tran out_next    when v(dqs_out)=$&half rise=2 td=$&tfrom

let rx_duty     = 100*(rx_fall - rx_rise)/per
let pulse_width = 1e12*(pulse_fall - pulse_rise)
let cell_up     = 1e12*(cell_rise - pulse_rise)
let cell_down   = 1e12*(cell_fall - pulse_fall)
let cell_width  = 1e12*(cell_fall - cell_rise)
let out_period  = 1e12*(out_next - out_rise)
echo rx_duty_pct = $&rx_duty
echo pulse_width_ps = $&pulse_width
echo cell_rise_ps = $&cell_up
echo cell_fall_ps = $&cell_down
echo cell_width_ps = $&cell_width
echo out_period_ps = $&out_period
.endc

.end
