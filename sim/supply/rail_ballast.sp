rail_ballast : slave chain on the local supply with a ballast chain
* ------------------------------------------------------------------
* rail_ballast.sp : rail.sp with a ballast chain that runs between reads
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/sim/supply/local_supply.spice

.option method=trap

.param ripple    = 10m
.param threshold = {0.45*vdd}
.param period    = 2.5n
.param start     = 60n

* ------------------------------------------------------------------
* supply with 20 mV p-p at 10 MHz
* ------------------------------------------------------------------
* The local supply has a source of its own, so its current is the rail's.
vsupply vdd    0 sin({vdd} {ripple} 10Meg 0 0 0)
vdirect vdd_io 0 sin({vdd} {ripple} 10Meg 0 0 0)
xsupply vdd rail 0 local_supply

* ------------------------------------------------------------------
* strobe pulses, two a period from start on
* ------------------------------------------------------------------
* Pulses of 40 % of half a period, as dcc_pulse makes them, through a
* source impedance and a two-inverter driver on vdd for each chain.
vpulse src 0 pulse(0 {vdd} {start} 60p 60p {0.2*period-60p} {period/2})
rsource src pin 200
xinv1p a pin vdd_io vdd_io sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1n a pin 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrailp pulse_rail   a vdd_io vdd_io sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrailn pulse_rail   a 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvddp  pulse_direct a vdd_io vdd_io sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvddn  pulse_direct a 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ca  a 0 1f

* ------------------------------------------------------------------
* slave chains: driver, slave at code 16, cell input load
* ------------------------------------------------------------------
vlow  low  0 0
vhigh high 0 {vdd}

xdrive_r pulse_rail low low low low in_rail rail 0 fine_delay
xslave_r in_rail low low low low high low low low out_rail rail 0 dcdl_cell
xload_r  out_rail low rail 0 cell_load

xdrive_d pulse_direct low low low low in_direct vdd_io 0 fine_delay
xslave_d in_direct low low low low high low low low out_direct vdd_io 0 dcdl_cell
xload_d  out_direct low vdd_io 0 cell_load

cin_r  in_rail  0 2.5f
cout_r out_rail 0 1.5f
cin_d  in_direct  0 2.5f
cout_d out_direct 0 1.5f

* ------------------------------------------------------------------
* ballast chain on the rail, fed from ref while dqs_gate is low
* ------------------------------------------------------------------
* It stops one period before the first strobe pulse, as the read
* preamble leaves the rail without either load for one cycle.
venable  bensrc 0 pwl(0 {vdd} {start-period} {vdd} {start-period+60p} 0)
renable  bensrc ben 200
vbclock  bsrc 0 pulse(0 {vdd} 1.3n 60p 60p {0.2*period-60p} {period/2})
rbclock  bsrc bclk 200
xbnand_pa bpin bclk vdd_io vdd_io sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnand_pb bpin ben  vdd_io vdd_io sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnand_na bpin bclk bstack 0      sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnand_nb bstack ben 0     0      sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbstack bstack 0 1f
xbinv_p  pulse_ballast bpin vdd_io vdd_io sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbinv_n  pulse_ballast bpin 0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_b pulse_ballast low low low low in_ballast rail 0 fine_delay
xslave_b in_ballast low low low low high low low low out_ballast rail 0 dcdl_cell
xload_b  out_ballast low rail 0 cell_load
cbpin bpin 0 1f
cin_b  in_ballast  0 2.5f
cout_b out_ballast 0 1.5f

* ------------------------------------------------------------------
* run and figures
* ------------------------------------------------------------------
.save v(vdd) v(rail) v(pulse_rail) v(pulse_direct) v(out_rail) v(out_direct) i(vsupply)
.tran 2p {start+162*period/2} 0 10p

.meas tran rail_idle   avg v(rail) from={start-20n} to={start}
.meas tran rail_run    avg v(rail) from={start+100n} to={start+200n}
.meas tran rail_max    max v(rail) from={start+100n} to={start+200n}
.meas tran rail_min    min v(rail) from={start+100n} to={start+200n}
.meas tran vdd_max     max v(vdd)  from={start+100n} to={start+200n}
.meas tran vdd_min     min v(vdd)  from={start+100n} to={start+200n}
.meas tran supply_idle avg i(vsupply) from={start-20n} to={start}
.meas tran supply_run  avg i(vsupply) from={start+100n} to={start+200n}
.meas tran rail_1 trig v(pulse_rail) val={threshold} rise=1 targ v(out_rail) val={threshold} rise=1
.meas tran direct_1 trig v(pulse_direct) val={threshold} rise=1 targ v(out_direct) val={threshold} rise=1
.meas tran rail_2 trig v(pulse_rail) val={threshold} rise=2 targ v(out_rail) val={threshold} rise=2
.meas tran direct_2 trig v(pulse_direct) val={threshold} rise=2 targ v(out_direct) val={threshold} rise=2
.meas tran rail_3 trig v(pulse_rail) val={threshold} rise=3 targ v(out_rail) val={threshold} rise=3
.meas tran direct_3 trig v(pulse_direct) val={threshold} rise=3 targ v(out_direct) val={threshold} rise=3
.meas tran rail_4 trig v(pulse_rail) val={threshold} rise=4 targ v(out_rail) val={threshold} rise=4
.meas tran direct_4 trig v(pulse_direct) val={threshold} rise=4 targ v(out_direct) val={threshold} rise=4
.meas tran rail_5 trig v(pulse_rail) val={threshold} rise=5 targ v(out_rail) val={threshold} rise=5
.meas tran direct_5 trig v(pulse_direct) val={threshold} rise=5 targ v(out_direct) val={threshold} rise=5
.meas tran rail_6 trig v(pulse_rail) val={threshold} rise=6 targ v(out_rail) val={threshold} rise=6
.meas tran direct_6 trig v(pulse_direct) val={threshold} rise=6 targ v(out_direct) val={threshold} rise=6
.meas tran rail_7 trig v(pulse_rail) val={threshold} rise=7 targ v(out_rail) val={threshold} rise=7
.meas tran direct_7 trig v(pulse_direct) val={threshold} rise=7 targ v(out_direct) val={threshold} rise=7
.meas tran rail_8 trig v(pulse_rail) val={threshold} rise=8 targ v(out_rail) val={threshold} rise=8
.meas tran direct_8 trig v(pulse_direct) val={threshold} rise=8 targ v(out_direct) val={threshold} rise=8
.meas tran rail_9 trig v(pulse_rail) val={threshold} rise=9 targ v(out_rail) val={threshold} rise=9
.meas tran direct_9 trig v(pulse_direct) val={threshold} rise=9 targ v(out_direct) val={threshold} rise=9
.meas tran rail_10 trig v(pulse_rail) val={threshold} rise=10 targ v(out_rail) val={threshold} rise=10
.meas tran direct_10 trig v(pulse_direct) val={threshold} rise=10 targ v(out_direct) val={threshold} rise=10
.meas tran rail_15 trig v(pulse_rail) val={threshold} rise=15 targ v(out_rail) val={threshold} rise=15
.meas tran direct_15 trig v(pulse_direct) val={threshold} rise=15 targ v(out_direct) val={threshold} rise=15
.meas tran rail_20 trig v(pulse_rail) val={threshold} rise=20 targ v(out_rail) val={threshold} rise=20
.meas tran direct_20 trig v(pulse_direct) val={threshold} rise=20 targ v(out_direct) val={threshold} rise=20
.meas tran rail_25 trig v(pulse_rail) val={threshold} rise=25 targ v(out_rail) val={threshold} rise=25
.meas tran direct_25 trig v(pulse_direct) val={threshold} rise=25 targ v(out_direct) val={threshold} rise=25
.meas tran rail_30 trig v(pulse_rail) val={threshold} rise=30 targ v(out_rail) val={threshold} rise=30
.meas tran direct_30 trig v(pulse_direct) val={threshold} rise=30 targ v(out_direct) val={threshold} rise=30
.meas tran rail_35 trig v(pulse_rail) val={threshold} rise=35 targ v(out_rail) val={threshold} rise=35
.meas tran direct_35 trig v(pulse_direct) val={threshold} rise=35 targ v(out_direct) val={threshold} rise=35
.meas tran rail_40 trig v(pulse_rail) val={threshold} rise=40 targ v(out_rail) val={threshold} rise=40
.meas tran direct_40 trig v(pulse_direct) val={threshold} rise=40 targ v(out_direct) val={threshold} rise=40
.meas tran rail_45 trig v(pulse_rail) val={threshold} rise=45 targ v(out_rail) val={threshold} rise=45
.meas tran direct_45 trig v(pulse_direct) val={threshold} rise=45 targ v(out_direct) val={threshold} rise=45
.meas tran rail_50 trig v(pulse_rail) val={threshold} rise=50 targ v(out_rail) val={threshold} rise=50
.meas tran direct_50 trig v(pulse_direct) val={threshold} rise=50 targ v(out_direct) val={threshold} rise=50
.meas tran rail_55 trig v(pulse_rail) val={threshold} rise=55 targ v(out_rail) val={threshold} rise=55
.meas tran direct_55 trig v(pulse_direct) val={threshold} rise=55 targ v(out_direct) val={threshold} rise=55
.meas tran rail_60 trig v(pulse_rail) val={threshold} rise=60 targ v(out_rail) val={threshold} rise=60
.meas tran direct_60 trig v(pulse_direct) val={threshold} rise=60 targ v(out_direct) val={threshold} rise=60
.meas tran rail_65 trig v(pulse_rail) val={threshold} rise=65 targ v(out_rail) val={threshold} rise=65
.meas tran direct_65 trig v(pulse_direct) val={threshold} rise=65 targ v(out_direct) val={threshold} rise=65
.meas tran rail_70 trig v(pulse_rail) val={threshold} rise=70 targ v(out_rail) val={threshold} rise=70
.meas tran direct_70 trig v(pulse_direct) val={threshold} rise=70 targ v(out_direct) val={threshold} rise=70
.meas tran rail_75 trig v(pulse_rail) val={threshold} rise=75 targ v(out_rail) val={threshold} rise=75
.meas tran direct_75 trig v(pulse_direct) val={threshold} rise=75 targ v(out_direct) val={threshold} rise=75
.meas tran rail_80 trig v(pulse_rail) val={threshold} rise=80 targ v(out_rail) val={threshold} rise=80
.meas tran direct_80 trig v(pulse_direct) val={threshold} rise=80 targ v(out_direct) val={threshold} rise=80
.meas tran rail_85 trig v(pulse_rail) val={threshold} rise=85 targ v(out_rail) val={threshold} rise=85
.meas tran direct_85 trig v(pulse_direct) val={threshold} rise=85 targ v(out_direct) val={threshold} rise=85
.meas tran rail_90 trig v(pulse_rail) val={threshold} rise=90 targ v(out_rail) val={threshold} rise=90
.meas tran direct_90 trig v(pulse_direct) val={threshold} rise=90 targ v(out_direct) val={threshold} rise=90
.meas tran rail_95 trig v(pulse_rail) val={threshold} rise=95 targ v(out_rail) val={threshold} rise=95
.meas tran direct_95 trig v(pulse_direct) val={threshold} rise=95 targ v(out_direct) val={threshold} rise=95
.meas tran rail_100 trig v(pulse_rail) val={threshold} rise=100 targ v(out_rail) val={threshold} rise=100
.meas tran direct_100 trig v(pulse_direct) val={threshold} rise=100 targ v(out_direct) val={threshold} rise=100
.meas tran rail_105 trig v(pulse_rail) val={threshold} rise=105 targ v(out_rail) val={threshold} rise=105
.meas tran direct_105 trig v(pulse_direct) val={threshold} rise=105 targ v(out_direct) val={threshold} rise=105
.meas tran rail_110 trig v(pulse_rail) val={threshold} rise=110 targ v(out_rail) val={threshold} rise=110
.meas tran direct_110 trig v(pulse_direct) val={threshold} rise=110 targ v(out_direct) val={threshold} rise=110
.meas tran rail_115 trig v(pulse_rail) val={threshold} rise=115 targ v(out_rail) val={threshold} rise=115
.meas tran direct_115 trig v(pulse_direct) val={threshold} rise=115 targ v(out_direct) val={threshold} rise=115
.meas tran rail_120 trig v(pulse_rail) val={threshold} rise=120 targ v(out_rail) val={threshold} rise=120
.meas tran direct_120 trig v(pulse_direct) val={threshold} rise=120 targ v(out_direct) val={threshold} rise=120
.meas tran rail_125 trig v(pulse_rail) val={threshold} rise=125 targ v(out_rail) val={threshold} rise=125
.meas tran direct_125 trig v(pulse_direct) val={threshold} rise=125 targ v(out_direct) val={threshold} rise=125
.meas tran rail_130 trig v(pulse_rail) val={threshold} rise=130 targ v(out_rail) val={threshold} rise=130
.meas tran direct_130 trig v(pulse_direct) val={threshold} rise=130 targ v(out_direct) val={threshold} rise=130
.meas tran rail_135 trig v(pulse_rail) val={threshold} rise=135 targ v(out_rail) val={threshold} rise=135
.meas tran direct_135 trig v(pulse_direct) val={threshold} rise=135 targ v(out_direct) val={threshold} rise=135
.meas tran rail_140 trig v(pulse_rail) val={threshold} rise=140 targ v(out_rail) val={threshold} rise=140
.meas tran direct_140 trig v(pulse_direct) val={threshold} rise=140 targ v(out_direct) val={threshold} rise=140
.meas tran rail_145 trig v(pulse_rail) val={threshold} rise=145 targ v(out_rail) val={threshold} rise=145
.meas tran direct_145 trig v(pulse_direct) val={threshold} rise=145 targ v(out_direct) val={threshold} rise=145
.meas tran rail_150 trig v(pulse_rail) val={threshold} rise=150 targ v(out_rail) val={threshold} rise=150
.meas tran direct_150 trig v(pulse_direct) val={threshold} rise=150 targ v(out_direct) val={threshold} rise=150
.meas tran rail_155 trig v(pulse_rail) val={threshold} rise=155 targ v(out_rail) val={threshold} rise=155
.meas tran direct_155 trig v(pulse_direct) val={threshold} rise=155 targ v(out_direct) val={threshold} rise=155
.meas tran rail_160 trig v(pulse_rail) val={threshold} rise=160 targ v(out_rail) val={threshold} rise=160
.meas tran direct_160 trig v(pulse_direct) val={threshold} rise=160 targ v(out_direct) val={threshold} rise=160

.end
