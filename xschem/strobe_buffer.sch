v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
strobe_buffer.sch : two-stage driver for the 100 fF strobe load
------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -200 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.6/4.5: equal rise and fall into the last stage, fan-out about 3} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.6/4.5: equal rise and fall into the last stage, fan-out about 3} 480 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2 L=0.15 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0.0264 nrs=0.0264 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=4.4/11: 100 fF load at a fan-out of about 4.5} 900 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 L=0.15 W=4.4 nf=1 mult=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659 nrs=0.0659 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4.4/11: 100 fF load at a fan-out of about 4.5} 1320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {capa.sym} 0 420 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 390 0 0 {name=l17 lab=out}
C {lab_pin.sym} 0 450 0 0 {name=l18 lab=vss}
C {capa.sym} 160 420 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 390 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 160 450 0 0 {name=l20 lab=vss}
