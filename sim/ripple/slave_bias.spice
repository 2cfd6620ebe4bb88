* ------------------------------------------------------------------
* slave_bias.spice : slave foot bias with inverted supply ripple
* ------------------------------------------------------------------

.subckt slave_bias vdd bias_n bias_slave vss

* ---------------------------------------------------------------- amplifier
* A common-source stage on a mirror of the foot reference. Its gate holds
* bias_n at DC and a share of the vdd ripple through xcouple, so its drain
* moves against vdd at 10 MHz.
xgate_r   bias_n gate vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xcouple   vdd  gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdivide   gate vss  sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xamp      drain gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
* Four 4 um legs in parallel, not one of 1 um. The kit's voltage term of
* a short xhigh_po body turns negative at high voltage, and at tt the
* operating point landed there with the drain at 20 V.
xload1    vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l=4
xload2    vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l=4
xload3    vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l=4
xload4    vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l=4

* ---------------------------------------------------------------- coupling
* bias_slave takes its DC from bias_n through a resistor that carries no
* current, so slave and master feet sit at the same level, and only the
* ripple of the drain is added.
xhold     bias_n bias_slave vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xinject   drain bias_slave sky130_fd_pr__cap_mim_m3_1 w=12 l=12

cdrain    drain vss 2f
cslave    bias_slave vss 2f
.ends slave_bias
