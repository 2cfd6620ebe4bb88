* ------------------------------------------------------------------
* comp_bias.spice : foot bias with a like-device ripple gain
* ------------------------------------------------------------------

.subckt comp_bias vdd bias_comp vss

* ---------------------------------------------------------------- reference
xmnref     drain     vdd       vss  vss  sky130_fd_pr__nfet_01v8 L=8   W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdiode   drain     drain     vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=2    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---------------------------------------------------------------- mirror gate filter
* The mirror gate is held to vdd at 10 MHz, so the ripple of the
* reference current does not reach bias_comp.
xrmirror   drain     pgate     vss  sky130_fd_pr__res_xhigh_po_0p35 L=40 mult=1 m=1
xcmirror   vdd       pgate     vdd  vdd  sky130_fd_pr__pfet_01v8 L=4   W=5    nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58 m=4

* ---------------------------------------------------------------- mirror legs
xmpown     bias_comp pgate     vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=2
xmpshare   share     pgate     vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=8

* ---------------------------------------------------------------- diode and subtractor
* MSUB draws on its own leg only. What it leaves of that leg is turned
* back into bias_comp, so a large supply step can take the share leg
* from MREF but never the own leg.
xmref      bias_comp bias_comp vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1
xmsub      share     gate      vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=2

* ---------------------------------------------------------------- excess turned into bias_comp
xmexcess   share     share     vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1
xmexmirror turn      share     vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1
xmpturn    turn      turn      vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=4
xmpexcess  bias_comp turn      vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=5

* ---------------------------------------------------------------- DC level and coupling
xrfilter   bias_comp bias_dc   vss  sky130_fd_pr__res_xhigh_po_0p35 L=40 mult=1 m=1
xmfilter   vss       bias_dc   vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=5    nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58 m=12
xrgate     bias_dc   gate      vss  sky130_fd_pr__res_xhigh_po_0p35 L=80 mult=1 m=1
xccouple   vdd       gate      sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1

* ---------------------------------------------------------------- wire loads
cbias      bias_comp vss 2f
cdrain     drain     vss 1f
cpgate     pgate     vss 1f
cshare     share     vss 1f
cturn      turn      vss 1f
cdc        bias_dc   vss 1f
cgate      gate      vss 1f

.ends comp_bias
