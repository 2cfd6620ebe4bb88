* ------------------------------------------------------------------
* comp_stage.spice : ripple-compensation stage and its foot bias
* ------------------------------------------------------------------

.param foot     = 7.8
.param foot_out = 9
.param diode    = 1
.param ref      = 16
.param amp      = 2
.param leg      = 6.2
.param couple   = 16
.param divide   = 6
.param hold     = 40

* ------------------------------------------------------------------
* foot bias
* ------------------------------------------------------------------
.subckt comp_bias_dev vdd bias_comp vss

* ---------------------------------------------------------------- reference
* The diode shares L=0.5 with the amplifier and the starved feet, so
* both currents are width ratios of the reference.
xrref     vdd reference vss sky130_fd_pr__res_xhigh_po_0p35 l={ref}
xmref     reference reference vss vss sky130_fd_pr__nfet_01v8 L=0.5 W={diode} nf=1 ad={0.29*diode} as={0.29*diode} pd={2*diode + 0.58} ps={2*diode + 0.58}

* ---------------------------------------------------------------- filter
xrfilter  reference bias_dc vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xmfilter  vss bias_dc vss vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24

* ---------------------------------------------------------------- amplifier
* The gate follows most of the vdd ripple. The drain current is a ratio
* of the reference, so the gain is the ratio of the load legs to xrref
* times the amplifier's gm/I, and the drain stays near vdd.
xrgate    bias_dc gate vss sky130_fd_pr__res_xhigh_po_0p35 l={hold}
xccouple  vdd  gate sky130_fd_pr__cap_mim_m3_1 w={couple} l={couple}
xcdivide  gate vss  sky130_fd_pr__cap_mim_m3_1 w={divide} l={divide}
xmamp     drain gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W={amp} nf=1 ad={0.29*amp} as={0.29*amp} pd={2*amp + 0.58} ps={2*amp + 0.58}
xrload1   vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l={leg}
xrload2   vdd drain vss sky130_fd_pr__res_xhigh_po_0p35 l={leg}

* ---------------------------------------------------------------- injection
xrhold    bias_dc bias_comp vss sky130_fd_pr__res_xhigh_po_0p35 l={hold}
xcinject  drain bias_comp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

c1        bias_comp vss 2f
c2        reference vss 1f
c3        bias_dc   vss 1f
c4        gate      vss 1f
c5        drain     vss 1f
.ends comp_bias_dev

* ------------------------------------------------------------------
* two starved inverters
* ------------------------------------------------------------------
.subckt comp_stage_dev in out vdd bias_comp vss

xmpa  middle in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna  middle in foot_a vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfa  foot_a bias_comp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W={foot} nf=1 ad={0.29*foot} as={0.29*foot} pd={2*foot + 0.58} ps={2*foot + 0.58}

xmpb  out middle vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb  out middle foot_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmfb  foot_b bias_comp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W={foot_out} nf=1 ad={0.29*foot_out} as={0.29*foot_out} pd={2*foot_out + 0.58} ps={2*foot_out + 0.58}

c1    out    vss 2f
c2    middle vss 1f
c3    foot_a vss 1f
c4    foot_b vss 1f
.ends comp_stage_dev
