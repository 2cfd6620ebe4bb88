v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cell_load.sch : cell input stopped after its first stage
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=c3}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
T {code bit complement} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mc3p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: static, minimum} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=c3_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=c3}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mc3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: static, minimum} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=c3_n}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=c3}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {group 3 first NAND} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=Mg3s1pa L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.26: as the cell, input load} 40 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=g3_1}
C {lab_pin.sym} -20 340 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 340 0 0 {name=Mg3s1pb L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.26: matches pa} 340 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 310 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 370 0 1 {name=l14 lab=g3_1}
C {lab_pin.sym} 280 340 0 0 {name=l15 lab=c3}
C {lab_pin.sym} 320 340 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 340 0 0 {name=Mg3s1na L=0.15 W=2.2 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.2: as the cell, input load} 640 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 310 0 1 {name=l17 lab=g3_1}
C {lab_pin.sym} 620 370 0 1 {name=l18 lab=g3_1_mid}
C {lab_pin.sym} 580 340 0 0 {name=l19 lab=in}
C {lab_pin.sym} 620 340 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=Mg3s1nb L=0.15 W=2.2 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.2: stack partner of na} 940 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 310 0 1 {name=l21 lab=g3_1_mid}
C {lab_pin.sym} 920 370 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 880 340 0 0 {name=l23 lab=c3}
C {lab_pin.sym} 920 340 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=Mg3s1cap L=0.6 W=0.42 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.6 x2: unit load, as the cell} 1240 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 310 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1220 370 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1180 340 0 0 {name=l27 lab=g3_1}
C {lab_pin.sym} 1220 340 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 340 0 0 {name=Mg3s2pa_load L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.26: gate of the second stage} 1540 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1520 370 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1480 340 0 0 {name=l31 lab=g3_1}
C {lab_pin.sym} 1520 340 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 340 0 0 {name=Mg3s2na_load L=0.15 W=2.2 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.2: gate of the second stage} 1840 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 310 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1820 370 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1780 340 0 0 {name=l35 lab=g3_1}
C {lab_pin.sym} 1820 340 0 1 {name=l36 lab=vss}
T {group 3 multiplexer onto tap3} 0 560 0 0 0.3 0.3 {}
T {The delayed branch has both data devices off while c3 is low, as in the cell, and holds tap3 high while c3 is high.} 0 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=Mm3bpe L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=8.0: enable, as the cell} 40 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 650 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 710 0 1 {name=l38 lab=m3b_pu}
C {lab_pin.sym} -20 680 0 0 {name=l39 lab=c3}
C {lab_pin.sym} 20 680 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=Mm3bpd L=0.15 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=3.5: as the cell, input load} 340 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 650 0 1 {name=l41 lab=m3b_pu}
C {lab_pin.sym} 320 710 0 1 {name=l42 lab=tap3}
C {lab_pin.sym} 280 680 0 0 {name=l43 lab=in}
C {lab_pin.sym} 320 680 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 680 0 0 {name=Mm3bnd L=0.15 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.4: as the cell, input load} 640 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 650 0 1 {name=l45 lab=tap3}
C {lab_pin.sym} 620 710 0 1 {name=l46 lab=m3b_pd}
C {lab_pin.sym} 580 680 0 0 {name=l47 lab=in}
C {lab_pin.sym} 620 680 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 680 0 0 {name=Mm3bne L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=8.0: enable, as the cell} 940 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 650 0 1 {name=l49 lab=m3b_pd}
C {lab_pin.sym} 920 710 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 880 680 0 0 {name=l51 lab=c3_n}
C {lab_pin.sym} 920 680 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 680 0 0 {name=Mm3dpe L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=8.0: always on, as the cell} 1240 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 650 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 710 0 1 {name=l54 lab=m3d_pu}
C {lab_pin.sym} 1180 680 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 680 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 680 0 0 {name=Mm3dpd L=0.15 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=3.5: off while the cell group is off, as the cell} 1540 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 650 0 1 {name=l57 lab=m3d_pu}
C {lab_pin.sym} 1520 710 0 1 {name=l58 lab=tap3}
C {lab_pin.sym} 1480 680 0 0 {name=l59 lab=c3_n}
C {lab_pin.sym} 1520 680 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 680 0 0 {name=Mm3dnd L=0.15 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.4: off, drain load on tap3} 1840 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 650 0 1 {name=l61 lab=tap3}
C {lab_pin.sym} 1820 710 0 1 {name=l62 lab=m3d_pd}
C {lab_pin.sym} 1780 680 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 680 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 680 0 0 {name=Mm3dne L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=8.0: always on, as the cell} 2140 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 650 0 1 {name=l65 lab=m3d_pd}
C {lab_pin.sym} 2120 710 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2080 680 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2120 680 0 1 {name=l68 lab=vss}
T {gates on tap3} 0 900 0 0 0.3 0.3 {}
T {Next-stage gates are tied as capacitors so that nothing beyond the first stage switches.} 0 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=Mg2s1pa_load L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.26: gate of the group 2 NAND} 40 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 990 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -20 1020 0 0 {name=l71 lab=tap3}
C {lab_pin.sym} 20 1020 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=Mg2s1na_load L=0.15 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.26364 nrs=0.26364 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.1: gate of the group 2 first stage} 340 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 990 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 320 1050 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 280 1020 0 0 {name=l75 lab=tap3}
C {lab_pin.sym} 320 1020 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1020 0 0 {name=Mm2bpd_load L=0.15 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=3.6: gate of the group 2 bypass} 640 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 990 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 620 1050 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 580 1020 0 0 {name=l79 lab=tap3}
C {lab_pin.sym} 620 1020 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=Mm2bnd_load L=0.15 W=2.2 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.2: gate of the group 2 bypass} 940 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 990 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 920 1050 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 880 1020 0 0 {name=l83 lab=tap3}
C {lab_pin.sym} 920 1020 0 1 {name=l84 lab=vss}
T {wire loads} -400 1240 0 0 0.3 0.3 {}
C {capa.sym} -400 1360 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -400 1330 0 0 {name=l85 lab=c3_n}
C {lab_pin.sym} -400 1390 0 0 {name=l86 lab=vss}
C {capa.sym} -320 1360 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -320 1330 0 0 {name=l87 lab=g3_1_mid}
C {lab_pin.sym} -320 1390 0 0 {name=l88 lab=vss}
C {capa.sym} -240 1360 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -240 1330 0 0 {name=l89 lab=g3_1}
C {lab_pin.sym} -240 1390 0 0 {name=l90 lab=vss}
C {capa.sym} -160 1360 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -160 1330 0 0 {name=l91 lab=m3b_pu}
C {lab_pin.sym} -160 1390 0 0 {name=l92 lab=vss}
C {capa.sym} -80 1360 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -80 1330 0 0 {name=l93 lab=m3b_pd}
C {lab_pin.sym} -80 1390 0 0 {name=l94 lab=vss}
C {capa.sym} 0 1360 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1330 0 0 {name=l95 lab=m3d_pu}
C {lab_pin.sym} 0 1390 0 0 {name=l96 lab=vss}
C {capa.sym} 80 1360 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 1330 0 0 {name=l97 lab=m3d_pd}
C {lab_pin.sym} 80 1390 0 0 {name=l98 lab=vss}
C {capa.sym} 160 1360 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1330 0 0 {name=l99 lab=tap3}
C {lab_pin.sym} 160 1390 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 340 0 0 {name=Mg3s1hold L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: holds g3_1_mid at vdd while off} 2140 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 310 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2120 370 0 1 {name=l102 lab=g3_1_mid}
C {lab_pin.sym} 2080 340 0 0 {name=l103 lab=c3}
C {lab_pin.sym} 2120 340 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 340 0 0 {name=Mg3s16ppb L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23016 nrs=0.23016 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.26: c3 gate load of the end NAND, as the cell} 2440 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 310 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2420 370 0 1 {name=l106 lab=g3_endp}
C {lab_pin.sym} 2380 340 0 0 {name=l107 lab=c3}
C {lab_pin.sym} 2420 340 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 340 0 0 {name=Mg3s16pnb L=0.15 W=2.2 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.13182 nrs=0.13182 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.2: stack partner, as the cell} 2740 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 310 0 1 {name=l109 lab=g3_endp_mid}
C {lab_pin.sym} 2720 370 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2680 340 0 0 {name=l111 lab=c3}
C {lab_pin.sym} 2720 340 0 1 {name=l112 lab=vss}
C {capa.sym} 2400 560 0 0 {name=C20 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 530 0 0 {name=l113 lab=g3_endp}
C {lab_pin.sym} 2400 590 0 0 {name=l114 lab=vss}
C {capa.sym} 2480 560 0 0 {name=C21 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2480 530 0 0 {name=l115 lab=g3_endp_mid}
C {lab_pin.sym} 2480 590 0 0 {name=l116 lab=vss}
