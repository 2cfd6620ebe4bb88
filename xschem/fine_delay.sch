v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
fine_delay.sch : switched gate-capacitor fine delay
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=f0}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=f1}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=f2}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=f3}
C {opin.sym} -400 -400 0 0 {name=p6 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
T {code bit complements} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mf0p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: static, minimum} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=f0_n}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=f0}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mf0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: static, minimum} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=f0_n}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=f0}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mf1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: static, minimum} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=f1_n}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=f1}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mf1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: static, minimum} 940 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=f1_n}
C {lab_pin.sym} 920 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l23 lab=f1}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mf2p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: static, minimum} 1240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=f2_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=f2}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mf2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: static, minimum} 1540 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=f2_n}
C {lab_pin.sym} 1520 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l31 lab=f2}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mf3p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: static, minimum} 1840 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 30 0 1 {name=l33 lab=f3_n}
C {lab_pin.sym} 1820 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l35 lab=f3}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mf3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: static, minimum} 2140 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l37 lab=f3_n}
C {lab_pin.sym} 2120 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l39 lab=f3}
C {lab_pin.sym} 2120 0 0 1 {name=l40 lab=vss}
T {node driver, stacked pull-down, wide pull-up} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=Mdrvpa L=0.15 W=9 nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=9: node and loads reach vdd between strobe pulses} 40 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=node}
C {lab_pin.sym} 20 310 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l43 lab=in}
C {lab_pin.sym} 20 340 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 340 0 0 {name=Mdrvpb L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.26: copy of the coarse unit} 340 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 1 {name=l45 lab=node}
C {lab_pin.sym} 320 310 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 280 340 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 340 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 340 0 0 {name=Mdrvna L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.0: sets the fine span against the coarse unit, and the code-0 delay} 640 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 310 0 1 {name=l49 lab=node}
C {lab_pin.sym} 620 370 0 1 {name=l50 lab=node_mid}
C {lab_pin.sym} 580 340 0 0 {name=l51 lab=in}
C {lab_pin.sym} 620 340 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=Mdrvnb L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=6.0: wide foot, narrows the span's spread over temperature} 940 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 310 0 1 {name=l53 lab=node_mid}
C {lab_pin.sym} 920 370 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 880 340 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 920 340 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=Moutp L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2.6: drives a cell input, rise favoured} 1240 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1220 310 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1180 340 0 0 {name=l59 lab=node_b}
C {lab_pin.sym} 1220 340 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 340 0 0 {name=Moutn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.0: drives a cell input, rise favoured} 1540 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 310 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1520 370 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1480 340 0 0 {name=l63 lab=node_b}
C {lab_pin.sym} 1520 340 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=Ms1tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 40 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 650 0 1 {name=l65 lab=node}
C {lab_pin.sym} 20 710 0 1 {name=l66 lab=load1}
C {lab_pin.sym} -20 680 0 0 {name=l67 lab=f0}
C {lab_pin.sym} 20 680 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=Ms1tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 340 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 710 0 1 {name=l69 lab=node}
C {lab_pin.sym} 320 650 0 1 {name=l70 lab=load1}
C {lab_pin.sym} 280 680 0 0 {name=l71 lab=f0_n}
C {lab_pin.sym} 320 680 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 680 0 0 {name=Ms1dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 640 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 650 0 1 {name=l73 lab=load1}
C {lab_pin.sym} 620 710 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 580 680 0 0 {name=l75 lab=f0_n}
C {lab_pin.sym} 620 680 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 680 0 0 {name=Ms1cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 940 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 650 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 920 710 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 880 680 0 0 {name=l79 lab=load1}
C {lab_pin.sym} 920 680 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=Ms2tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 40 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 990 0 1 {name=l81 lab=node}
C {lab_pin.sym} 20 1050 0 1 {name=l82 lab=load2}
C {lab_pin.sym} -20 1020 0 0 {name=l83 lab=f1}
C {lab_pin.sym} 20 1020 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1020 0 0 {name=Ms2tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 340 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1050 0 1 {name=l85 lab=node}
C {lab_pin.sym} 320 990 0 1 {name=l86 lab=load2}
C {lab_pin.sym} 280 1020 0 0 {name=l87 lab=f1_n}
C {lab_pin.sym} 320 1020 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=Ms2dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 640 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 990 0 1 {name=l89 lab=load2}
C {lab_pin.sym} 620 1050 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 580 1020 0 0 {name=l91 lab=f1_n}
C {lab_pin.sym} 620 1020 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=Ms2cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 940 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 990 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 920 1050 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 880 1020 0 0 {name=l95 lab=load2}
C {lab_pin.sym} 920 1020 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1020 0 0 {name=Ms3tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 1240 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 990 0 1 {name=l97 lab=node}
C {lab_pin.sym} 1220 1050 0 1 {name=l98 lab=load3}
C {lab_pin.sym} 1180 1020 0 0 {name=l99 lab=f1}
C {lab_pin.sym} 1220 1020 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1020 0 0 {name=Ms3tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 1540 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1050 0 1 {name=l101 lab=node}
C {lab_pin.sym} 1520 990 0 1 {name=l102 lab=load3}
C {lab_pin.sym} 1480 1020 0 0 {name=l103 lab=f1_n}
C {lab_pin.sym} 1520 1020 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1020 0 0 {name=Ms3dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 1840 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 990 0 1 {name=l105 lab=load3}
C {lab_pin.sym} 1820 1050 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1780 1020 0 0 {name=l107 lab=f1_n}
C {lab_pin.sym} 1820 1020 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1020 0 0 {name=Ms3cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 2140 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 990 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2120 1050 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2080 1020 0 0 {name=l111 lab=load3}
C {lab_pin.sym} 2120 1020 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=Ms4tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 40 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1330 0 1 {name=l113 lab=node}
C {lab_pin.sym} 20 1390 0 1 {name=l114 lab=load4}
C {lab_pin.sym} -20 1360 0 0 {name=l115 lab=f2}
C {lab_pin.sym} 20 1360 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1360 0 0 {name=Ms4tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 340 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1390 0 1 {name=l117 lab=node}
C {lab_pin.sym} 320 1330 0 1 {name=l118 lab=load4}
C {lab_pin.sym} 280 1360 0 0 {name=l119 lab=f2_n}
C {lab_pin.sym} 320 1360 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1360 0 0 {name=Ms4dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 640 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1330 0 1 {name=l121 lab=load4}
C {lab_pin.sym} 620 1390 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 580 1360 0 0 {name=l123 lab=f2_n}
C {lab_pin.sym} 620 1360 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1360 0 0 {name=Ms4cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 940 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1330 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 920 1390 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 880 1360 0 0 {name=l127 lab=load4}
C {lab_pin.sym} 920 1360 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1360 0 0 {name=Ms5tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 1240 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1330 0 1 {name=l129 lab=node}
C {lab_pin.sym} 1220 1390 0 1 {name=l130 lab=load5}
C {lab_pin.sym} 1180 1360 0 0 {name=l131 lab=f2}
C {lab_pin.sym} 1220 1360 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1360 0 0 {name=Ms5tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 1540 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1390 0 1 {name=l133 lab=node}
C {lab_pin.sym} 1520 1330 0 1 {name=l134 lab=load5}
C {lab_pin.sym} 1480 1360 0 0 {name=l135 lab=f2_n}
C {lab_pin.sym} 1520 1360 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1360 0 0 {name=Ms5dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 1840 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1330 0 1 {name=l137 lab=load5}
C {lab_pin.sym} 1820 1390 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1780 1360 0 0 {name=l139 lab=f2_n}
C {lab_pin.sym} 1820 1360 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1360 0 0 {name=Ms5cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 2140 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1330 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2120 1390 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2080 1360 0 0 {name=l143 lab=load5}
C {lab_pin.sym} 2120 1360 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=Ms6tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 40 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1670 0 1 {name=l145 lab=node}
C {lab_pin.sym} 20 1730 0 1 {name=l146 lab=load6}
C {lab_pin.sym} -20 1700 0 0 {name=l147 lab=f2}
C {lab_pin.sym} 20 1700 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=Ms6tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 340 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1730 0 1 {name=l149 lab=node}
C {lab_pin.sym} 320 1670 0 1 {name=l150 lab=load6}
C {lab_pin.sym} 280 1700 0 0 {name=l151 lab=f2_n}
C {lab_pin.sym} 320 1700 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=Ms6dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 640 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1670 0 1 {name=l153 lab=load6}
C {lab_pin.sym} 620 1730 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 580 1700 0 0 {name=l155 lab=f2_n}
C {lab_pin.sym} 620 1700 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=Ms6cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 940 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1670 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 920 1730 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 880 1700 0 0 {name=l159 lab=load6}
C {lab_pin.sym} 920 1700 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=Ms7tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 1240 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1670 0 1 {name=l161 lab=node}
C {lab_pin.sym} 1220 1730 0 1 {name=l162 lab=load7}
C {lab_pin.sym} 1180 1700 0 0 {name=l163 lab=f2}
C {lab_pin.sym} 1220 1700 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=Ms7tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 1540 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1730 0 1 {name=l165 lab=node}
C {lab_pin.sym} 1520 1670 0 1 {name=l166 lab=load7}
C {lab_pin.sym} 1480 1700 0 0 {name=l167 lab=f2_n}
C {lab_pin.sym} 1520 1700 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=Ms7dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 1840 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1670 0 1 {name=l169 lab=load7}
C {lab_pin.sym} 1820 1730 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1780 1700 0 0 {name=l171 lab=f2_n}
C {lab_pin.sym} 1820 1700 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1700 0 0 {name=Ms7cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 2140 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1670 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 2120 1730 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 2080 1700 0 0 {name=l175 lab=load7}
C {lab_pin.sym} 2120 1700 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=Ms8tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 40 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2010 0 1 {name=l177 lab=node}
C {lab_pin.sym} 20 2070 0 1 {name=l178 lab=load8}
C {lab_pin.sym} -20 2040 0 0 {name=l179 lab=f3}
C {lab_pin.sym} 20 2040 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2040 0 0 {name=Ms8tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 340 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2070 0 1 {name=l181 lab=node}
C {lab_pin.sym} 320 2010 0 1 {name=l182 lab=load8}
C {lab_pin.sym} 280 2040 0 0 {name=l183 lab=f3_n}
C {lab_pin.sym} 320 2040 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2040 0 0 {name=Ms8dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 640 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2010 0 1 {name=l185 lab=load8}
C {lab_pin.sym} 620 2070 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 580 2040 0 0 {name=l187 lab=f3_n}
C {lab_pin.sym} 620 2040 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2040 0 0 {name=Ms8cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 940 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2010 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 920 2070 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 880 2040 0 0 {name=l191 lab=load8}
C {lab_pin.sym} 920 2040 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2040 0 0 {name=Ms9tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 1240 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2010 0 1 {name=l193 lab=node}
C {lab_pin.sym} 1220 2070 0 1 {name=l194 lab=load9}
C {lab_pin.sym} 1180 2040 0 0 {name=l195 lab=f3}
C {lab_pin.sym} 1220 2040 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2040 0 0 {name=Ms9tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 1540 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2070 0 1 {name=l197 lab=node}
C {lab_pin.sym} 1520 2010 0 1 {name=l198 lab=load9}
C {lab_pin.sym} 1480 2040 0 0 {name=l199 lab=f3_n}
C {lab_pin.sym} 1520 2040 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2040 0 0 {name=Ms9dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 1840 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2010 0 1 {name=l201 lab=load9}
C {lab_pin.sym} 1820 2070 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1780 2040 0 0 {name=l203 lab=f3_n}
C {lab_pin.sym} 1820 2040 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2040 0 0 {name=Ms9cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 2140 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2010 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2120 2070 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2080 2040 0 0 {name=l207 lab=load9}
C {lab_pin.sym} 2120 2040 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=Ms10tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 40 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2350 0 1 {name=l209 lab=node}
C {lab_pin.sym} 20 2410 0 1 {name=l210 lab=load10}
C {lab_pin.sym} -20 2380 0 0 {name=l211 lab=f3}
C {lab_pin.sym} 20 2380 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2380 0 0 {name=Ms10tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 340 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2410 0 1 {name=l213 lab=node}
C {lab_pin.sym} 320 2350 0 1 {name=l214 lab=load10}
C {lab_pin.sym} 280 2380 0 0 {name=l215 lab=f3_n}
C {lab_pin.sym} 320 2380 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2380 0 0 {name=Ms10dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 640 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2350 0 1 {name=l217 lab=load10}
C {lab_pin.sym} 620 2410 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 580 2380 0 0 {name=l219 lab=f3_n}
C {lab_pin.sym} 620 2380 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2380 0 0 {name=Ms10cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 940 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2350 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 920 2410 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 880 2380 0 0 {name=l223 lab=load10}
C {lab_pin.sym} 920 2380 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2380 0 0 {name=Ms11tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 1240 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2350 0 1 {name=l225 lab=node}
C {lab_pin.sym} 1220 2410 0 1 {name=l226 lab=load11}
C {lab_pin.sym} 1180 2380 0 0 {name=l227 lab=f3}
C {lab_pin.sym} 1220 2380 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2380 0 0 {name=Ms11tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 1540 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2410 0 1 {name=l229 lab=node}
C {lab_pin.sym} 1520 2350 0 1 {name=l230 lab=load11}
C {lab_pin.sym} 1480 2380 0 0 {name=l231 lab=f3_n}
C {lab_pin.sym} 1520 2380 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2380 0 0 {name=Ms11dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 1840 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2350 0 1 {name=l233 lab=load11}
C {lab_pin.sym} 1820 2410 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1780 2380 0 0 {name=l235 lab=f3_n}
C {lab_pin.sym} 1820 2380 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2380 0 0 {name=Ms11cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 2140 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2350 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2120 2410 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 2080 2380 0 0 {name=l239 lab=load11}
C {lab_pin.sym} 2120 2380 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=Ms12tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 40 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2690 0 1 {name=l241 lab=node}
C {lab_pin.sym} 20 2750 0 1 {name=l242 lab=load12}
C {lab_pin.sym} -20 2720 0 0 {name=l243 lab=f3}
C {lab_pin.sym} 20 2720 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2720 0 0 {name=Ms12tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 340 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2750 0 1 {name=l245 lab=node}
C {lab_pin.sym} 320 2690 0 1 {name=l246 lab=load12}
C {lab_pin.sym} 280 2720 0 0 {name=l247 lab=f3_n}
C {lab_pin.sym} 320 2720 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2720 0 0 {name=Ms12dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 640 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2690 0 1 {name=l249 lab=load12}
C {lab_pin.sym} 620 2750 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 580 2720 0 0 {name=l251 lab=f3_n}
C {lab_pin.sym} 620 2720 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2720 0 0 {name=Ms12cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 940 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2690 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 920 2750 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 880 2720 0 0 {name=l255 lab=load12}
C {lab_pin.sym} 920 2720 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2720 0 0 {name=Ms13tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 1240 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2690 0 1 {name=l257 lab=node}
C {lab_pin.sym} 1220 2750 0 1 {name=l258 lab=load13}
C {lab_pin.sym} 1180 2720 0 0 {name=l259 lab=f3}
C {lab_pin.sym} 1220 2720 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2720 0 0 {name=Ms13tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 1540 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2750 0 1 {name=l261 lab=node}
C {lab_pin.sym} 1520 2690 0 1 {name=l262 lab=load13}
C {lab_pin.sym} 1480 2720 0 0 {name=l263 lab=f3_n}
C {lab_pin.sym} 1520 2720 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2720 0 0 {name=Ms13dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 1840 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2690 0 1 {name=l265 lab=load13}
C {lab_pin.sym} 1820 2750 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1780 2720 0 0 {name=l267 lab=f3_n}
C {lab_pin.sym} 1820 2720 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2720 0 0 {name=Ms13cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 2140 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2690 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2120 2750 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 2080 2720 0 0 {name=l271 lab=load13}
C {lab_pin.sym} 2120 2720 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=Ms14tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 40 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3030 0 1 {name=l273 lab=node}
C {lab_pin.sym} 20 3090 0 1 {name=l274 lab=load14}
C {lab_pin.sym} -20 3060 0 0 {name=l275 lab=f3}
C {lab_pin.sym} 20 3060 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 3060 0 0 {name=Ms14tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 340 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3090 0 1 {name=l277 lab=node}
C {lab_pin.sym} 320 3030 0 1 {name=l278 lab=load14}
C {lab_pin.sym} 280 3060 0 0 {name=l279 lab=f3_n}
C {lab_pin.sym} 320 3060 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 3060 0 0 {name=Ms14dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 640 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3030 0 1 {name=l281 lab=load14}
C {lab_pin.sym} 620 3090 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 580 3060 0 0 {name=l283 lab=f3_n}
C {lab_pin.sym} 620 3060 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3060 0 0 {name=Ms14cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 940 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3030 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 920 3090 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 880 3060 0 0 {name=l287 lab=load14}
C {lab_pin.sym} 920 3060 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3060 0 0 {name=Ms15tn L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.41429 nrs=0.41429 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.70: carries the end of the fall, wide enough for the span at ss} 1240 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3030 0 1 {name=l289 lab=node}
C {lab_pin.sym} 1220 3090 0 1 {name=l290 lab=load15}
C {lab_pin.sym} 1180 3060 0 0 {name=l291 lab=f3}
C {lab_pin.sym} 1220 3060 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3060 0 0 {name=Ms15tp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: narrow, so the span gains less on the coarse unit with heat} 1540 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3090 0 1 {name=l293 lab=node}
C {lab_pin.sym} 1520 3030 0 1 {name=l294 lab=load15}
C {lab_pin.sym} 1480 3060 0 0 {name=l295 lab=f3_n}
C {lab_pin.sym} 1520 3060 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3060 0 0 {name=Ms15dis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: only holds the load at vss} 1840 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 3030 0 1 {name=l297 lab=load15}
C {lab_pin.sym} 1820 3090 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 1780 3060 0 0 {name=l299 lab=f3_n}
C {lab_pin.sym} 1820 3060 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3060 0 0 {name=Ms15cap L=0.43 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0.27103 nrs=0.27103 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.07 L=0.43: one fine LSB, sized on the drawn section} 2140 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 3030 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 2120 3090 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 2080 3060 0 0 {name=l303 lab=load15}
C {lab_pin.sym} 2120 3060 0 1 {name=l304 lab=vss}
T {node buffer, two stages} 1800 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 340 0 0 {name=Mbufap L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.18125 nrs=0.18125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.6/0.5: rebuilds the output edge, high threshold keeps the span flat over temperature} 1840 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 370 0 1 {name=l400 lab=node_a}
C {lab_pin.sym} 1820 310 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 1780 340 0 0 {name=l402 lab=node}
C {lab_pin.sym} 1820 340 0 1 {name=l403 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 340 0 0 {name=Mbufan L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=l404 lab=node_a}
C {lab_pin.sym} 2120 370 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 2080 340 0 0 {name=l406 lab=node}
C {lab_pin.sym} 2120 340 0 1 {name=l407 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 340 0 0 {name=Mbufbp L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2.0/1.0: drives the output stage} 2440 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 370 0 1 {name=l410 lab=node_b}
C {lab_pin.sym} 2420 310 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 2380 340 0 0 {name=l412 lab=node_a}
C {lab_pin.sym} 2420 340 0 1 {name=l413 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 340 0 0 {name=Mbufbn L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 310 0 1 {name=l414 lab=node_b}
C {lab_pin.sym} 2720 370 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 2680 340 0 0 {name=l416 lab=node_a}
C {lab_pin.sym} 2720 340 0 1 {name=l417 lab=vss}
