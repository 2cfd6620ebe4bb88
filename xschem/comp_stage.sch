v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
comp_stage.sch : starved inverter pair that cancels vdd ripple
------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {Only the pull-downs are starved, so each strobe edge passes exactly one starved foot
and the duty cycle is kept. A lower bias_comp slows the stage as a higher vdd
speeds up the rest of the path.} 200 -420 0 0 0.25 0.25 {}
T {The feet are unit fingers of the diode of comp_bias, so their current is a ratio of
finger counts to the reference at every corner.} 200 -300 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -200 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vdd}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=bias_comp}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2: unstarved pull-up, falling output edge} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=middle}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2: switch above the first foot} 480 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=middle}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=foot_a}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MFA L=0.5 W=1 nf=1 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {m=8 of the bias's 1 / 0.5 unit: starved foot, rising output edge} 900 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=foot_a}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=bias_comp}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPB L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=3: drives strobe_buffer, rising output edge} 1320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=middle}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNB L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=3: switch above the second foot} 1740 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=middle}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=foot_b}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MFB L=0.5 W=1 nf=1 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {m=9 of the unit: wider, its slow ramp also delays strobe_buffer} 2160 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=foot_b}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=bias_comp}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {capa.sym} 0 420 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 390 0 0 {name=l25 lab=out}
C {lab_pin.sym} 0 450 0 0 {name=l26 lab=vss}
C {capa.sym} 160 420 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 390 0 0 {name=l27 lab=middle}
C {lab_pin.sym} 160 450 0 0 {name=l28 lab=vss}
C {capa.sym} 320 420 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 390 0 0 {name=l29 lab=foot_a}
C {lab_pin.sym} 320 450 0 0 {name=l30 lab=vss}
C {capa.sym} 480 420 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 390 0 0 {name=l31 lab=foot_b}
C {lab_pin.sym} 480 450 0 0 {name=l32 lab=vss}
