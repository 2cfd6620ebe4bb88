* ------------------------------------------------------------------
* leaf_cells.spice : leaf ports of joist, with no devices
* ------------------------------------------------------------------

.subckt cell_load in c3 vdd vss
rload in vss 1k
.ends cell_load
.subckt comp_bias vdd bias_comp vss
rload bias_comp vss 1k
.ends comp_bias
.subckt comp_stage in out vdd bias_comp vss
rload out vss 1k
.ends comp_stage
.subckt coarse_delay in c0 c1 c2 c3 out vdd vss
rload out vss 1k
.ends coarse_delay
.subckt dcc_pulse in gate out vdd vss
rload out vss 1k
.ends dcc_pulse
.subckt dcc_toggle in gate out vdd vss
rload out vss 1k
.ends dcc_toggle
.subckt detector ref ref8 line_out launch decision replica vdd vss
rload decision vss 1k
.ends detector
.subckt fine_delay in f0 f1 f2 f3 out vdd vss
rload out vss 1k
.ends fine_delay
.subckt rx in vref out vdd vss
rload out vss 1k
.ends rx
.subckt strobe_buffer in out vdd vss
rload out vss 1k
.ends strobe_buffer
.subckt tspc_div8 ref ref8 vdd vss
rload ref8 vss 1k
.ends tspc_div8
