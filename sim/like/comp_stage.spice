* ------------------------------------------------------------------
* comp_stage.spice : starved stage with feet of unit fingers
* ------------------------------------------------------------------

.subckt comp_stage in out vdd bias_comp vss
xmpa   middle in        vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna   middle in        foot_a vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfa   foot_a bias_comp vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xmpb   out    middle    vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb   out    middle    foot_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmfb   foot_b bias_comp vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9

* ---------------------------------------------------------------- wire loads
c1     out    vss 2f
c2     middle vss 1f
c3     foot_a vss 1f
c4     foot_b vss 1f
.ends comp_stage
