* ------------------------------------------------------------------
* joist_analog.spice : every analog block of joist, as placed
* ------------------------------------------------------------------

.subckt joist_analog ref dqs_in vref dqs_gate dqs_out ref8 decision
+ code0 code1 code2 code3 code4 code5 code6 code7
+ slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 vdd vss

* ---------------------------------------------------------------- master loop
xdivider  ref ref8 vdd vss tspc_div8
xdetector ref ref8 line_out launch decision replica vdd vss detector
xmaster   launch code0 code1 code2 code3 code4 code5 code6 code7 line_out vdd vss master_line

* The detector's replica clocks the sample side, so it carries the launch
* load, a first cell input on the same b7 and a route of the same length.
xreplica_load replica vss vss vss code7 replica_end vdd vss coarse_delay

* ---------------------------------------------------------------- strobe path
xrx       dqs_in vref rx_out vdd vss rx
xpulse    rx_out dqs_gate pulse vdd vss dcc_pulse
xslave_drive pulse vss vss vss vss slave_in vdd vss fine_delay
xslave    slave_in slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 slave_out vdd vss dcdl_cell
xtoggle   slave_out dqs_gate toggle_out vdd vss dcc_toggle
xbuffer   toggle_out dqs_out vdd vss strobe_buffer

* The slave is driven by a cell output stage (a fine section at code 0)
* and loads a cell input, as a master cell does.
xslave_load slave_out vss vss vss vss vss vss vss slave7 slave_load_out vdd vss dcdl_cell

* ---------------------------------------------------------------- routes
* Estimated wire loads between blocks: 10 fF on the line and launch
* routes, 5 fF on each code bit that runs to five cells. The slave sits
* between dcc_pulse and dcc_toggle, so its short routes are held to the
* master cells' mean extra load (a quarter of the launch route on the
* input, a quarter of the line route and latch input on the output).
cline_out  line_out  vss 10f
claunch    launch    vss 10f
creplica   replica   vss 10f
cslave_in  slave_in  vss 2.5f
cslave_out slave_out vss 1.5f
ccode0  code0  vss 5f
ccode1  code1  vss 5f
ccode2  code2  vss 5f
ccode3  code3  vss 5f
ccode4  code4  vss 5f
ccode5  code5  vss 5f
ccode6  code6  vss 5f
ccode7  code7  vss 5f
cslave0 slave0 vss 2f
cslave1 slave1 vss 2f
cslave2 slave2 vss 2f
cslave3 slave3 vss 2f
cslave4 slave4 vss 2f
cslave5 slave5 vss 2f
cslave6 slave6 vss 2f
cslave7 slave7 vss 2f

.ends joist_analog
