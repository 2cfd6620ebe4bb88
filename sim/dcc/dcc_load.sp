* dcc_load: input charge of the strobe path cells
* ------------------------------------------------------------------
* dcc_load.sp : effective input capacitance of each cell
* ------------------------------------------------------------------

Vdd     vdd      0 {vdd}
Vgate   gate     0 {vdd}

* one rising edge into each input, 100 ps
Vpulse  src_pulse  0 PWL(0 0 1n 0 1.1n {vdd})
Vtoggle src_toggle 0 PWL(0 0 1n 0 1.1n {vdd})
Vbuffer src_buffer 0 PWL(0 0 1n 0 1.1n {vdd})
Rpulse  src_pulse  in_pulse  50
Rtoggle src_toggle in_toggle 50
Rbuffer src_buffer in_buffer 50

Xpulse  in_pulse  gate pulse_out  vdd 0 dcc_pulse
Xtoggle in_toggle gate toggle_out vdd 0 dcc_toggle
Xbuf    in_buffer buffer_out      vdd 0 strobe_buffer

Cpulse  pulse_out  0 7f
Ctoggle toggle_out 0 20f
Cbuffer buffer_out 0 100f

.option method=trap
.tran 1p 2n 0 2p
.save i(Vpulse) i(Vtoggle) i(Vbuffer)

.meas tran charge_pulse  INTEG i(Vpulse)  FROM=0.9n TO=1.6n
.meas tran charge_toggle INTEG i(Vtoggle) FROM=0.9n TO=1.6n
.meas tran charge_buffer INTEG i(Vbuffer) FROM=0.9n TO=1.6n

.meas tran cin_pulse_ff  param='-1e15*charge_pulse/vdd'
.meas tran cin_toggle_ff param='-1e15*charge_toggle/vdd'
.meas tran cin_buffer_ff param='-1e15*charge_buffer/vdd'

.end
