* ------------------------------------------------------------------
* quiet_bias.spice : quiet gate and foot bias, starved cell
* ------------------------------------------------------------------

.subckt quiet_bias vdd quiet_high quiet_low bias_n vss

* ---------------------------------------------------------------- high level
* vdd through 40 um of xhigh_po into 8 pF of gate, a few microseconds
xhigh_r  vdd quiet_high vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xhigh_c  vss quiet_high vss vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48

* ---------------------------------------------------------------- low level
* The low level is vss at DC and carries the vdd ripple, so a PMOS gate
* on it keeps a constant source-gate voltage at 10 MHz.
xlow_r   quiet_low vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xlow_c   vdd quiet_low vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48

* ---------------------------------------------------------------- foot bias
* A diode-connected foot device fed from vdd through about 60 kohm, then
* filtered, so the stack feet carry a mirror of its current with no ripple.
xref_r   vdd reference vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xref_n   reference reference vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_r  reference bias_n vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xbias_c  vss bias_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48


cbias    bias_n vss 2f
chigh    quiet_high vss 2f
clow     quiet_low  vss 2f
.ends quiet_bias


.subckt dcdl_cell_starved in b0 b1 b2 b3 b4 b5 b6 b7 out vdd vss quiet_high quiet_low bias_n
xcoarse in b4 b5 b6 b7 coarse_out vdd vss quiet_high quiet_low bias_n coarse_delay_starved
xfine coarse_out b0 b1 b2 b3 out vdd vss quiet_high quiet_low bias_n fine_delay_starved
.ends dcdl_cell_starved
