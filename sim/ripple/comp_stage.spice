* ------------------------------------------------------------------
* comp_stage.spice : ripple-compensation stage and its foot bias
* ------------------------------------------------------------------

.param foot     = 2.4
.param foot_out = 2.8
.param divide   = 16
.param amp      = 5.4
.param leg      = 4
.param hold     = 40

* ------------------------------------------------------------------
* foot bias
* ------------------------------------------------------------------
.subckt comp_bias vdd bias_comp vss

* ---------------------------------------------------------------- reference
xref_r    vdd reference vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xref_n    reference reference vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- filter
xfilter_r reference bias_dc vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xfilter_c vss bias_dc vss vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24

* ---------------------------------------------------------------- amplifier
* Common-source stage whose gate holds bias_dc at DC and a share of the
* vdd ripple through xcouple, so its drain moves against vdd at 10 MHz.
xgate_r   bias_dc gate vss sky130_fd_pr__res_xhigh_po_0p35 l={hold}
xcouple   vdd  gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdivide   gate vss  sky130_fd_pr__cap_mim_m3_1 w={divide} l={divide}
xamp      drain gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={amp} nf=1 ad={0.29*amp} as={0.29*amp} pd={2*amp + 0.58} ps={2*amp + 0.58}
* Four legs of at least 4 um, never one short leg. The kit's voltage term
* of a short xhigh_po body turns negative at high voltage and once gave a
* 20 V drain.
xload1    vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l={leg}
xload2    vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l={leg}
xload3    vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l={leg}
xload4    vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l={leg}

* ---------------------------------------------------------------- injection
xhold     bias_dc bias_comp vss sky130_fd_pr__res_xhigh_po_0p35 l={hold}
xinject   drain bias_comp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

cdc       bias_dc   vss 2f
cdrain    drain     vss 2f
ccomp     bias_comp vss 4f
.ends comp_bias

* ------------------------------------------------------------------
* two starved inverters
* ------------------------------------------------------------------
* Only the pull-downs are starved, so each strobe edge passes exactly one
* starved stage and the duty cycle is kept. The output foot is wider
* because the slow falling ramp at out also delays strobe_buffer.
.subckt comp_stage in out vdd bias_comp vss

xpa   middle in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna   middle in foot_a vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa   foot_a bias_comp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={foot} nf=1 ad={0.29*foot} as={0.29*foot} pd={2*foot + 0.58} ps={2*foot + 0.58}

xpb   out middle vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb   out middle foot_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb   foot_b bias_comp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={foot_out} nf=1 ad={0.29*foot_out} as={0.29*foot_out} pd={2*foot_out + 0.58} ps={2*foot_out + 0.58}

cmiddle middle vss 1.5f
.ends comp_stage
