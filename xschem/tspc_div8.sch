v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
tspc_div8.sch : TSPC divide-by-8 with keepers
--------------------------------------------------------------} -600 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-up of x} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=t1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-up of x} 400 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=s1n1}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=s1x}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: single pull-down, light node} 760 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=t1}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=s1x}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: precharge y within half period} 1120 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=s1y}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack evaluate of y} 1480 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=s1x}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=s1y}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=s1n2}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack evaluate of y} 1840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=s1n2}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: pulls out high past keeper} 2200 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 0 0 0 {name=l25 lab=s1y}
C {lab_pin.sym} 2180 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=t1}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-down of out} 2560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 0 0 0 {name=l29 lab=s1y}
C {lab_pin.sym} 2540 -30 0 1 {name=l30 lab=t1}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=s1n3}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-down of out} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 260 0 0 {name=l33 lab=ref}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=s1n3}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 400 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 260 0 0 {name=l37 lab=s1x}
C {lab_pin.sym} 380 230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 380 290 0 1 {name=l39 lab=s1xk}
C {lab_pin.sym} 380 260 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 760 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 260 0 0 {name=l41 lab=s1x}
C {lab_pin.sym} 740 230 0 1 {name=l42 lab=s1xk}
C {lab_pin.sym} 740 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, short gate keeps power low} 1120 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 260 0 0 {name=l45 lab=s1xk}
C {lab_pin.sym} 1100 230 0 1 {name=l46 lab=s1x}
C {lab_pin.sym} 1100 290 0 1 {name=l47 lab=s1nk}
C {lab_pin.sym} 1100 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper off while x is written} 1480 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 260 0 0 {name=l49 lab=ref}
C {lab_pin.sym} 1460 230 0 1 {name=l50 lab=s1nk}
C {lab_pin.sym} 1460 290 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1460 260 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 1840 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 260 0 0 {name=l53 lab=s1y}
C {lab_pin.sym} 1820 230 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1820 290 0 1 {name=l55 lab=s1yk}
C {lab_pin.sym} 1820 260 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 260 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 2200 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 260 0 0 {name=l57 lab=s1y}
C {lab_pin.sym} 2180 230 0 1 {name=l58 lab=s1yk}
C {lab_pin.sym} 2180 290 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2180 260 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 260 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, loses to 2-stack} 2560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 260 0 0 {name=l61 lab=s1yk}
C {lab_pin.sym} 2540 230 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2540 290 0 1 {name=l63 lab=s1y}
C {lab_pin.sym} 2540 260 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, off during precharge} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 520 0 0 {name=l65 lab=s1yk}
C {lab_pin.sym} 20 490 0 1 {name=l66 lab=s1y}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=s1n2}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.68: rise matched to fall} 400 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 520 0 0 {name=l69 lab=t1}
C {lab_pin.sym} 380 490 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 380 550 0 1 {name=l71 lab=q1}
C {lab_pin.sym} 380 520 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: drives next clock, 4 gates} 760 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 520 0 0 {name=l73 lab=t1}
C {lab_pin.sym} 740 490 0 1 {name=l74 lab=q1}
C {lab_pin.sym} 740 550 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 520 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, loses to 2-stack} 1120 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 520 0 0 {name=l77 lab=q1}
C {lab_pin.sym} 1100 490 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1100 550 0 1 {name=l79 lab=t1}
C {lab_pin.sym} 1100 520 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=1: weak keeper, loses to one pfet at ff} 1480 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 520 0 0 {name=l81 lab=q1}
C {lab_pin.sym} 1460 490 0 1 {name=l82 lab=t1}
C {lab_pin.sym} 1460 550 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-up of x} 1840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 520 0 0 {name=l85 lab=t2}
C {lab_pin.sym} 1820 490 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1820 550 0 1 {name=l87 lab=s2n1}
C {lab_pin.sym} 1820 520 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 520 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-up of x} 2200 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 520 0 0 {name=l89 lab=q1}
C {lab_pin.sym} 2180 490 0 1 {name=l90 lab=s2n1}
C {lab_pin.sym} 2180 550 0 1 {name=l91 lab=s2x}
C {lab_pin.sym} 2180 520 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 520 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: single pull-down, light node} 2560 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 520 0 0 {name=l93 lab=t2}
C {lab_pin.sym} 2540 490 0 1 {name=l94 lab=s2x}
C {lab_pin.sym} 2540 550 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2540 520 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: precharge y within half period} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 780 0 0 {name=l97 lab=q1}
C {lab_pin.sym} 20 750 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l99 lab=s2y}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack evaluate of y} 400 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 780 0 0 {name=l101 lab=s2x}
C {lab_pin.sym} 380 750 0 1 {name=l102 lab=s2y}
C {lab_pin.sym} 380 810 0 1 {name=l103 lab=s2n2}
C {lab_pin.sym} 380 780 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack evaluate of y} 760 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 780 0 0 {name=l105 lab=q1}
C {lab_pin.sym} 740 750 0 1 {name=l106 lab=s2n2}
C {lab_pin.sym} 740 810 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 740 780 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 780 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: pulls out high past keeper} 1120 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 780 0 0 {name=l109 lab=s2y}
C {lab_pin.sym} 1100 750 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1100 810 0 1 {name=l111 lab=t2}
C {lab_pin.sym} 1100 780 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-down of out} 1480 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 780 0 0 {name=l113 lab=s2y}
C {lab_pin.sym} 1460 750 0 1 {name=l114 lab=t2}
C {lab_pin.sym} 1460 810 0 1 {name=l115 lab=s2n3}
C {lab_pin.sym} 1460 780 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-down of out} 1840 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 780 0 0 {name=l117 lab=q1}
C {lab_pin.sym} 1820 750 0 1 {name=l118 lab=s2n3}
C {lab_pin.sym} 1820 810 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1820 780 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 780 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 2200 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 780 0 0 {name=l121 lab=s2x}
C {lab_pin.sym} 2180 750 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2180 810 0 1 {name=l123 lab=s2xk}
C {lab_pin.sym} 2180 780 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 780 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 2560 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 780 0 0 {name=l125 lab=s2x}
C {lab_pin.sym} 2540 750 0 1 {name=l126 lab=s2xk}
C {lab_pin.sym} 2540 810 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2540 780 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, short gate keeps power low} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1040 0 0 {name=l129 lab=s2xk}
C {lab_pin.sym} 20 1010 0 1 {name=l130 lab=s2x}
C {lab_pin.sym} 20 1070 0 1 {name=l131 lab=s2nk}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper off while x is written} 400 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1040 0 0 {name=l133 lab=q1}
C {lab_pin.sym} 380 1010 0 1 {name=l134 lab=s2nk}
C {lab_pin.sym} 380 1070 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 380 1040 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 760 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1040 0 0 {name=l137 lab=s2y}
C {lab_pin.sym} 740 1010 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 740 1070 0 1 {name=l139 lab=s2yk}
C {lab_pin.sym} 740 1040 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 1120 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1040 0 0 {name=l141 lab=s2y}
C {lab_pin.sym} 1100 1010 0 1 {name=l142 lab=s2yk}
C {lab_pin.sym} 1100 1070 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1100 1040 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1040 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, loses to 2-stack} 1480 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1040 0 0 {name=l145 lab=s2yk}
C {lab_pin.sym} 1460 1010 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1460 1070 0 1 {name=l147 lab=s2y}
C {lab_pin.sym} 1460 1040 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, off during precharge} 1840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1040 0 0 {name=l149 lab=s2yk}
C {lab_pin.sym} 1820 1010 0 1 {name=l150 lab=s2y}
C {lab_pin.sym} 1820 1070 0 1 {name=l151 lab=s2n2}
C {lab_pin.sym} 1820 1040 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1040 0 0 {name=M39 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.68: rise matched to fall} 2200 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 1040 0 0 {name=l153 lab=t2}
C {lab_pin.sym} 2180 1010 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2180 1070 0 1 {name=l155 lab=q2}
C {lab_pin.sym} 2180 1040 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1040 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: drives next clock, 4 gates} 2560 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 1040 0 0 {name=l157 lab=t2}
C {lab_pin.sym} 2540 1010 0 1 {name=l158 lab=q2}
C {lab_pin.sym} 2540 1070 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2540 1040 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, loses to 2-stack} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1300 0 0 {name=l161 lab=q2}
C {lab_pin.sym} 20 1270 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l163 lab=t2}
C {lab_pin.sym} 20 1300 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=M42 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=1: weak keeper, loses to one pfet at ff} 400 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1300 0 0 {name=l165 lab=q2}
C {lab_pin.sym} 380 1270 0 1 {name=l166 lab=t2}
C {lab_pin.sym} 380 1330 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 380 1300 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-up of x} 760 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1300 0 0 {name=l169 lab=t3}
C {lab_pin.sym} 740 1270 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 740 1330 0 1 {name=l171 lab=s3n1}
C {lab_pin.sym} 740 1300 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1300 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-up of x} 1120 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1300 0 0 {name=l173 lab=q2}
C {lab_pin.sym} 1100 1270 0 1 {name=l174 lab=s3n1}
C {lab_pin.sym} 1100 1330 0 1 {name=l175 lab=s3x}
C {lab_pin.sym} 1100 1300 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: single pull-down, light node} 1480 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1300 0 0 {name=l177 lab=t3}
C {lab_pin.sym} 1460 1270 0 1 {name=l178 lab=s3x}
C {lab_pin.sym} 1460 1330 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1460 1300 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: precharge y within half period} 1840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1300 0 0 {name=l181 lab=q2}
C {lab_pin.sym} 1820 1270 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1820 1330 0 1 {name=l183 lab=s3y}
C {lab_pin.sym} 1820 1300 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1300 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack evaluate of y} 2200 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 1300 0 0 {name=l185 lab=s3x}
C {lab_pin.sym} 2180 1270 0 1 {name=l186 lab=s3y}
C {lab_pin.sym} 2180 1330 0 1 {name=l187 lab=s3n2}
C {lab_pin.sym} 2180 1300 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1300 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack evaluate of y} 2560 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 1300 0 0 {name=l189 lab=q2}
C {lab_pin.sym} 2540 1270 0 1 {name=l190 lab=s3n2}
C {lab_pin.sym} 2540 1330 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2540 1300 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: pulls out high past keeper} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1560 0 0 {name=l193 lab=s3y}
C {lab_pin.sym} 20 1530 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l195 lab=t3}
C {lab_pin.sym} 20 1560 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-down of out} 400 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1560 0 0 {name=l197 lab=s3y}
C {lab_pin.sym} 380 1530 0 1 {name=l198 lab=t3}
C {lab_pin.sym} 380 1590 0 1 {name=l199 lab=s3n3}
C {lab_pin.sym} 380 1560 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: 2-stack pull-down of out} 760 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1560 0 0 {name=l201 lab=q2}
C {lab_pin.sym} 740 1530 0 1 {name=l202 lab=s3n3}
C {lab_pin.sym} 740 1590 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 740 1560 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1560 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 1120 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1560 0 0 {name=l205 lab=s3x}
C {lab_pin.sym} 1100 1530 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1100 1590 0 1 {name=l207 lab=s3xk}
C {lab_pin.sym} 1100 1560 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1560 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 1480 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1560 0 0 {name=l209 lab=s3x}
C {lab_pin.sym} 1460 1530 0 1 {name=l210 lab=s3xk}
C {lab_pin.sym} 1460 1590 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1460 1560 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=M54 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, short gate keeps power low} 1840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1560 0 0 {name=l213 lab=s3xk}
C {lab_pin.sym} 1820 1530 0 1 {name=l214 lab=s3x}
C {lab_pin.sym} 1820 1590 0 1 {name=l215 lab=s3nk}
C {lab_pin.sym} 1820 1560 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1560 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper off while x is written} 2200 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 1560 0 0 {name=l217 lab=q2}
C {lab_pin.sym} 2180 1530 0 1 {name=l218 lab=s3nk}
C {lab_pin.sym} 2180 1590 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2180 1560 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1560 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 2560 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 1560 0 0 {name=l221 lab=s3y}
C {lab_pin.sym} 2540 1530 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 2540 1590 0 1 {name=l223 lab=s3yk}
C {lab_pin.sym} 2540 1560 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42: keeper sense, minimum} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1820 0 0 {name=l225 lab=s3y}
C {lab_pin.sym} 20 1790 0 1 {name=l226 lab=s3yk}
C {lab_pin.sym} 20 1850 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 1820 0 0 {name=M58 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, loses to 2-stack} 400 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1820 0 0 {name=l229 lab=s3yk}
C {lab_pin.sym} 380 1790 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 380 1850 0 1 {name=l231 lab=s3y}
C {lab_pin.sym} 380 1820 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=M59 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, off during precharge} 760 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1820 0 0 {name=l233 lab=s3yk}
C {lab_pin.sym} 740 1790 0 1 {name=l234 lab=s3y}
C {lab_pin.sym} 740 1850 0 1 {name=l235 lab=s3n2}
C {lab_pin.sym} 740 1820 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1820 0 0 {name=M60 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.68: rise matched to fall} 1120 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1820 0 0 {name=l237 lab=t3}
C {lab_pin.sym} 1100 1790 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 1100 1850 0 1 {name=l239 lab=q3}
C {lab_pin.sym} 1100 1820 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1820 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: drives next clock, 4 gates} 1480 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1820 0 0 {name=l241 lab=t3}
C {lab_pin.sym} 1460 1790 0 1 {name=l242 lab=q3}
C {lab_pin.sym} 1460 1850 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1460 1820 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=M62 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5: weak keeper, loses to 2-stack} 1840 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1820 0 0 {name=l245 lab=q3}
C {lab_pin.sym} 1820 1790 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 1820 1850 0 1 {name=l247 lab=t3}
C {lab_pin.sym} 1820 1820 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1820 0 0 {name=M63 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=1: weak keeper, loses to one pfet at ff} 2200 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 1820 0 0 {name=l249 lab=q3}
C {lab_pin.sym} 2180 1790 0 1 {name=l250 lab=t3}
C {lab_pin.sym} 2180 1850 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2180 1820 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1820 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2: rise matched to fall} 2560 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 1820 0 0 {name=l253 lab=q3}
C {lab_pin.sym} 2540 1790 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 2540 1850 0 1 {name=l255 lab=ref8}
C {lab_pin.sym} 2540 1820 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: detector and controller clock} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 2080 0 0 {name=l257 lab=q3}
C {lab_pin.sym} 20 2050 0 1 {name=l258 lab=ref8}
C {lab_pin.sym} 20 2110 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l260 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {opin.sym} -400 -550 0 0 {name=p2 lab=ref8}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p4 lab=vss}
C {capa.sym} 0 2600 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2570 0 0 {name=l261 lab=s1n1}
C {lab_pin.sym} 0 2630 0 0 {name=l262 lab=vss}
C {capa.sym} 120 2600 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 2570 0 0 {name=l263 lab=t1}
C {lab_pin.sym} 120 2630 0 0 {name=l264 lab=vss}
C {capa.sym} 240 2600 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 2570 0 0 {name=l265 lab=s1x}
C {lab_pin.sym} 240 2630 0 0 {name=l266 lab=vss}
C {capa.sym} 360 2600 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 2570 0 0 {name=l267 lab=s1y}
C {lab_pin.sym} 360 2630 0 0 {name=l268 lab=vss}
C {capa.sym} 480 2600 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 2570 0 0 {name=l269 lab=s1n2}
C {lab_pin.sym} 480 2630 0 0 {name=l270 lab=vss}
C {capa.sym} 600 2600 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 2570 0 0 {name=l271 lab=s1n3}
C {lab_pin.sym} 600 2630 0 0 {name=l272 lab=vss}
C {capa.sym} 720 2600 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 2570 0 0 {name=l273 lab=s1xk}
C {lab_pin.sym} 720 2630 0 0 {name=l274 lab=vss}
C {capa.sym} 840 2600 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 2570 0 0 {name=l275 lab=s1nk}
C {lab_pin.sym} 840 2630 0 0 {name=l276 lab=vss}
C {capa.sym} 960 2600 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 2570 0 0 {name=l277 lab=s1yk}
C {lab_pin.sym} 960 2630 0 0 {name=l278 lab=vss}
C {capa.sym} 1080 2600 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 2570 0 0 {name=l279 lab=q1}
C {lab_pin.sym} 1080 2630 0 0 {name=l280 lab=vss}
C {capa.sym} 1200 2600 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2570 0 0 {name=l281 lab=s2n1}
C {lab_pin.sym} 1200 2630 0 0 {name=l282 lab=vss}
C {capa.sym} 1320 2600 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 2570 0 0 {name=l283 lab=t2}
C {lab_pin.sym} 1320 2630 0 0 {name=l284 lab=vss}
C {capa.sym} 0 2760 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2730 0 0 {name=l285 lab=s2x}
C {lab_pin.sym} 0 2790 0 0 {name=l286 lab=vss}
C {capa.sym} 120 2760 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 2730 0 0 {name=l287 lab=s2y}
C {lab_pin.sym} 120 2790 0 0 {name=l288 lab=vss}
C {capa.sym} 240 2760 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 2730 0 0 {name=l289 lab=s2n2}
C {lab_pin.sym} 240 2790 0 0 {name=l290 lab=vss}
C {capa.sym} 360 2760 0 0 {name=C16 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 2730 0 0 {name=l291 lab=s2n3}
C {lab_pin.sym} 360 2790 0 0 {name=l292 lab=vss}
C {capa.sym} 480 2760 0 0 {name=C17 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 2730 0 0 {name=l293 lab=s2xk}
C {lab_pin.sym} 480 2790 0 0 {name=l294 lab=vss}
C {capa.sym} 600 2760 0 0 {name=C18 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 2730 0 0 {name=l295 lab=s2nk}
C {lab_pin.sym} 600 2790 0 0 {name=l296 lab=vss}
C {capa.sym} 720 2760 0 0 {name=C19 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 2730 0 0 {name=l297 lab=s2yk}
C {lab_pin.sym} 720 2790 0 0 {name=l298 lab=vss}
C {capa.sym} 840 2760 0 0 {name=C20 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 2730 0 0 {name=l299 lab=q2}
C {lab_pin.sym} 840 2790 0 0 {name=l300 lab=vss}
C {capa.sym} 960 2760 0 0 {name=C21 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 2730 0 0 {name=l301 lab=s3n1}
C {lab_pin.sym} 960 2790 0 0 {name=l302 lab=vss}
C {capa.sym} 1080 2760 0 0 {name=C22 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 2730 0 0 {name=l303 lab=t3}
C {lab_pin.sym} 1080 2790 0 0 {name=l304 lab=vss}
C {capa.sym} 1200 2760 0 0 {name=C23 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2730 0 0 {name=l305 lab=s3x}
C {lab_pin.sym} 1200 2790 0 0 {name=l306 lab=vss}
C {capa.sym} 1320 2760 0 0 {name=C24 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 2730 0 0 {name=l307 lab=s3y}
C {lab_pin.sym} 1320 2790 0 0 {name=l308 lab=vss}
C {capa.sym} 0 2920 0 0 {name=C25 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2890 0 0 {name=l309 lab=s3n2}
C {lab_pin.sym} 0 2950 0 0 {name=l310 lab=vss}
C {capa.sym} 120 2920 0 0 {name=C26 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 2890 0 0 {name=l311 lab=s3n3}
C {lab_pin.sym} 120 2950 0 0 {name=l312 lab=vss}
C {capa.sym} 240 2920 0 0 {name=C27 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 2890 0 0 {name=l313 lab=s3xk}
C {lab_pin.sym} 240 2950 0 0 {name=l314 lab=vss}
C {capa.sym} 360 2920 0 0 {name=C28 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 2890 0 0 {name=l315 lab=s3nk}
C {lab_pin.sym} 360 2950 0 0 {name=l316 lab=vss}
C {capa.sym} 480 2920 0 0 {name=C29 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 2890 0 0 {name=l317 lab=s3yk}
C {lab_pin.sym} 480 2950 0 0 {name=l318 lab=vss}
C {capa.sym} 600 2920 0 0 {name=C30 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 2890 0 0 {name=l319 lab=q3}
C {lab_pin.sym} 600 2950 0 0 {name=l320 lab=vss}
C {capa.sym} 720 2920 0 0 {name=C31 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 2890 0 0 {name=l321 lab=ref8}
C {lab_pin.sym} 720 2950 0 0 {name=l322 lab=vss}
