* ------------------------------------------------------------------
* strobe_path_plain.spice : strobe path without the compensation stage
* ------------------------------------------------------------------

* The uncompensated reference for the step decks. dcc_toggle drives
* strobe_buffer directly.
.subckt strobe_path_plain dqs_in vref dqs_gate
+ slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 dqs_out vdd vdd_path vss

xrx          dqs_in vref rx_out vdd vss rx
xpulse       rx_out dqs_gate slave_in vdd_path vss dcc_pulse
xslave       slave_in slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 slave_out vdd_path vss dcdl_cell
xtoggle      slave_out dqs_gate toggle_out vdd_path vss dcc_toggle
xbuffer      toggle_out dqs_out vdd_path vss strobe_buffer
xslave_load  slave_out slave7 vdd_path vss cell_load

* ---------------------------------------------------------------- routes
cslave_in  slave_in  vss 2.5f
cslave_out slave_out vss 1.5f
cslave0    slave0    vss 2f
cslave1    slave1    vss 2f
cslave2    slave2    vss 2f
cslave3    slave3    vss 2f
cslave4    slave4    vss 2f
cslave5    slave5    vss 2f
cslave6    slave6    vss 2f
cslave7    slave7    vss 2f

.ends strobe_path_plain
