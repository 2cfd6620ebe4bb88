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
xreplica_load replica code7 vdd vss cell_load

* ---------------------------------------------------------------- strobe path
* vdd_path stays tied to vdd until the path has a rail of its own.
xstrobe   dqs_in vref dqs_gate slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7
+         dqs_out vdd vdd vss strobe_path

* ---------------------------------------------------------------- routes
* Estimated wire loads between blocks: 10 fF on the line and launch
* routes, 5 fF on each code bit that runs to five cells. The strobe
* path carries its own routes.
cline_out  line_out  vss 10f
claunch    launch    vss 10f
creplica   replica   vss 10f
ccode0  code0  vss 5f
ccode1  code1  vss 5f
ccode2  code2  vss 5f
ccode3  code3  vss 5f
ccode4  code4  vss 5f
ccode5  code5  vss 5f
ccode6  code6  vss 5f
ccode7  code7  vss 5f

.ends joist_analog
