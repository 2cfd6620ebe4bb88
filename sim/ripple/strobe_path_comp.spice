* ------------------------------------------------------------------
* strobe_path_comp.spice : strobe path with the compensation stage
* ------------------------------------------------------------------

.subckt strobe_path_comp dqs_in vref dqs_gate
+ slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 dqs_out vdd vdd_path vdd_comp vss

* rx alone runs on vdd. Every later block runs on vdd_path, so a
* regulated rail can feed them.
xrx          dqs_in vref rx_out vdd vss rx
xpulse       rx_out dqs_gate slave_in vdd_path vss dcc_pulse
xslave       slave_in slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 slave_out vdd_path vss dcdl_cell
xtoggle      slave_out dqs_gate toggle_out vdd_path vss dcc_toggle
xcomp        toggle_out comp_out vdd_comp bias_comp vss comp_stage_dev
xbuffer      comp_out dqs_out vdd_path vss strobe_buffer

* The stage and its bias run on their own pin, tied to vdd_path in the
* chip, so the benches can read their current alone.
xcomp_bias   vdd_comp bias_comp vss comp_bias_dev

* dcc_pulse ends in a cell output stage and the slave loads a cell input,
* so the slave is driven and loaded as a master cell is.
xslave_load  slave_out slave7 vdd_path vss cell_load

* ---------------------------------------------------------------- routes
* The slave's routes are held to the master cells' mean extra load (a
* quarter of the launch route on the input, a quarter of the line route
* and latch input on the output).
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

.ends strobe_path_comp
