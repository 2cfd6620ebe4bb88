v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
dcc_toggle.sch : toggle flip-flop that rebuilds the strobe
------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {Reset follows a falling gate only after the hold-off chain (about 2 ns at tt).
The last pulse can leave the slave T/4 after the gate has fallen and must still toggle.} 200 -420 0 0 0.25 0.25 {}
T {A rising gate releases the reset at once, so every burst starts on a rising edge.} 200 -340 0 0 0.25 0.25 {}
T {The input is buffered by two small inverters to keep the load on the slave cell close to
that of a master cell, which sets the slave to master offset. The buffer is skewed toward the
rising input edge, which captures. The falling edge only reopens the master latch.} 200 -260 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=gate}
C {opin.sym} -200 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static control} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gate_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static control} 480 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=gate_b}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 900 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=gate_b}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=reset_dly1}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 1320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=reset_dly1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=gate_b}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP3 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 1740 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=reset_dly1}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=reset_dly2}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 2160 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=reset_dly2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=reset_dly1}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP4 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=reset_dly2}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=reset_dly3}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MN4 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 480 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=reset_dly3}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=reset_dly2}
C {lab_pin.sym} 440 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MP5 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 900 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=reset_dly3}
C {lab_pin.sym} 860 250 0 1 {name=l35 lab=reset_dly4}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MN5 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 1320 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 190 0 1 {name=l37 lab=reset_dly4}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=reset_dly3}
C {lab_pin.sym} 1280 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MP6 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 1740 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=reset_dly4}
C {lab_pin.sym} 1700 250 0 1 {name=l43 lab=reset_dly5}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MN6 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 2160 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=reset_dly5}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=reset_dly4}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP7 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 60 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=reset_dly5}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=reset_dly6}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MN7 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 480 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=reset_dly6}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=reset_dly5}
C {lab_pin.sym} 440 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MP8 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 900 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 440 0 0 {name=l58 lab=reset_dly6}
C {lab_pin.sym} 860 470 0 1 {name=l59 lab=reset_dly7}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MN8 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 1320 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 410 0 1 {name=l61 lab=reset_dly7}
C {lab_pin.sym} 1240 440 0 0 {name=l62 lab=reset_dly6}
C {lab_pin.sym} 1280 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MP9 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 1740 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1660 440 0 0 {name=l66 lab=reset_dly7}
C {lab_pin.sym} 1700 470 0 1 {name=l67 lab=reset_dly8}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MN9 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 2160 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 410 0 1 {name=l69 lab=reset_dly8}
C {lab_pin.sym} 2080 440 0 0 {name=l70 lab=reset_dly7}
C {lab_pin.sym} 2120 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MP10 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 60 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=reset_dly8}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=reset_dly9}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MN10 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 480 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=reset_dly9}
C {lab_pin.sym} 400 660 0 0 {name=l78 lab=reset_dly8}
C {lab_pin.sym} 440 690 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=MP11 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 900 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 660 0 0 {name=l82 lab=reset_dly9}
C {lab_pin.sym} 860 690 0 1 {name=l83 lab=gate_late_b}
C {lab_pin.sym} 860 660 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MN11 L=0.47 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.47: reset hold-off chain} 1320 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=gate_late_b}
C {lab_pin.sym} 1240 660 0 0 {name=l86 lab=reset_dly9}
C {lab_pin.sym} 1280 690 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static control} 1740 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1660 660 0 0 {name=l90 lab=gate_b}
C {lab_pin.sym} 1700 690 0 1 {name=l91 lab=rst_n}
C {lab_pin.sym} 1700 660 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static control} 2160 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2080 660 0 0 {name=l94 lab=gate_late_b}
C {lab_pin.sym} 2120 690 0 1 {name=l95 lab=rst_n}
C {lab_pin.sym} 2120 660 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static control} 60 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=rst_n}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=gate_b}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=rst_n_n_1}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static control} 480 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 850 0 1 {name=l101 lab=rst_n_n_1}
C {lab_pin.sym} 400 880 0 0 {name=l102 lab=gate_late_b}
C {lab_pin.sym} 440 910 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=MP14 L=0.15 W=2.2 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84/2.2: clock complement} 900 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 850 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 820 880 0 0 {name=l106 lab=clock}
C {lab_pin.sym} 860 910 0 1 {name=l107 lab=clock_b}
C {lab_pin.sym} 860 880 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MN14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84/2.2: clock complement} 1320 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 850 0 1 {name=l109 lab=clock_b}
C {lab_pin.sym} 1240 880 0 0 {name=l110 lab=clock}
C {lab_pin.sym} 1280 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: master settles within a short low time} 1740 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 850 0 1 {name=l113 lab=m}
C {lab_pin.sym} 1660 880 0 0 {name=l114 lab=clock_b}
C {lab_pin.sym} 1700 910 0 1 {name=l115 lab=fb}
C {lab_pin.sym} 1700 880 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=MP15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: master settles within a short low time} 2160 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 850 0 1 {name=l117 lab=fb}
C {lab_pin.sym} 2080 880 0 0 {name=l118 lab=clock}
C {lab_pin.sym} 2120 910 0 1 {name=l119 lab=m}
C {lab_pin.sym} 2120 880 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP16 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1/2.5: drives slave node through gate} 60 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=m}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=m_b}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MN16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1/2.5: drives slave node through gate} 480 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1070 0 1 {name=l125 lab=m_b}
C {lab_pin.sym} 400 1100 0 0 {name=l126 lab=m}
C {lab_pin.sym} 440 1130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=MP17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: master keeper} 900 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1070 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 820 1100 0 0 {name=l130 lab=m_b}
C {lab_pin.sym} 860 1130 0 1 {name=l131 lab=m_keep}
C {lab_pin.sym} 860 1100 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: master keeper} 1320 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1070 0 1 {name=l133 lab=m_keep}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 lab=m_b}
C {lab_pin.sym} 1280 1130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MN18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: master keeper gate} 1740 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1070 0 1 {name=l137 lab=m}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 lab=clock}
C {lab_pin.sym} 1700 1130 0 1 {name=l139 lab=m_keep}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MP18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: master keeper gate} 2160 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1070 0 1 {name=l141 lab=m_keep}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 lab=clock_b}
C {lab_pin.sym} 2120 1130 0 1 {name=l143 lab=m}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MN19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1/2.5: slave input gate} 60 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=s}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=clock}
C {lab_pin.sym} 20 1350 0 1 {name=l147 lab=m_b}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1320 0 0 {name=MP19 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1/2.5: slave input gate} 480 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1290 0 1 {name=l149 lab=m_b}
C {lab_pin.sym} 400 1320 0 0 {name=l150 lab=clock_b}
C {lab_pin.sym} 440 1350 0 1 {name=l151 lab=s}
C {lab_pin.sym} 440 1320 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1320 0 0 {name=MP20 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.25/2.5: drives strobe buffer} 900 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1290 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 820 1320 0 0 {name=l154 lab=s}
C {lab_pin.sym} 860 1350 0 1 {name=l155 lab=out}
C {lab_pin.sym} 860 1320 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MN20 L=0.15 W=1.25 nf=1 mult=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.25/2.5: drives strobe buffer} 1320 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1290 0 1 {name=l157 lab=out}
C {lab_pin.sym} 1240 1320 0 0 {name=l158 lab=s}
C {lab_pin.sym} 1280 1350 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1320 0 0 {name=MP21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: feedback writes master and holds slave} 1740 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1290 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1660 1320 0 0 {name=l162 lab=out}
C {lab_pin.sym} 1700 1350 0 1 {name=l163 lab=fb}
C {lab_pin.sym} 1700 1320 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1320 0 0 {name=MP22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: feedback writes master and holds slave} 2160 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1290 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2080 1320 0 0 {name=l166 lab=rst_n}
C {lab_pin.sym} 2120 1350 0 1 {name=l167 lab=fb}
C {lab_pin.sym} 2120 1320 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: feedback writes master and holds slave} 60 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 1 {name=l169 lab=fb}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=out}
C {lab_pin.sym} 20 1570 0 1 {name=l171 lab=fb_n_2}
C {lab_pin.sym} 20 1540 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1540 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: feedback writes master and holds slave} 480 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1510 0 1 {name=l173 lab=fb_n_2}
C {lab_pin.sym} 400 1540 0 0 {name=l174 lab=rst_n}
C {lab_pin.sym} 440 1570 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MN23 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.3: weak keeper, loses to the input gate} 900 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1510 0 1 {name=l177 lab=s}
C {lab_pin.sym} 820 1540 0 0 {name=l178 lab=clock_b}
C {lab_pin.sym} 860 1570 0 1 {name=l179 lab=fb}
C {lab_pin.sym} 860 1540 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MP23 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.3: weak keeper, loses to the input gate} 1320 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1510 0 1 {name=l181 lab=fb}
C {lab_pin.sym} 1240 1540 0 0 {name=l182 lab=clock}
C {lab_pin.sym} 1280 1570 0 1 {name=l183 lab=s}
C {lab_pin.sym} 1280 1540 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MP24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84: fast clock fall, slave load still small} 60 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l228 lab=in}
C {lab_pin.sym} 20 1790 0 1 {name=l229 lab=in_b}
C {lab_pin.sym} 20 1760 0 1 {name=l230 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=MN24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.84: speeds the capture edge} 480 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1730 0 1 {name=l231 lab=in_b}
C {lab_pin.sym} 400 1760 0 0 {name=l232 lab=in}
C {lab_pin.sym} 440 1790 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 440 1760 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1760 0 0 {name=MP25 L=0.15 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2.4: capture edge into 5.9 um of gate} 900 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1730 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 820 1760 0 0 {name=l236 lab=in_b}
C {lab_pin.sym} 860 1790 0 1 {name=l237 lab=clock}
C {lab_pin.sym} 860 1760 0 1 {name=l238 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1760 0 0 {name=MN25 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.5: clock falls fast, so the master settles in a short gap} 1320 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1730 0 1 {name=l239 lab=clock}
C {lab_pin.sym} 1240 1760 0 0 {name=l240 lab=in_b}
C {lab_pin.sym} 1280 1790 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1280 1760 0 1 {name=l242 lab=vss}
C {capa.sym} 0 1960 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1930 0 0 {name=l185 lab=out}
C {lab_pin.sym} 0 1990 0 0 {name=l186 lab=vss}
C {capa.sym} 160 1960 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1930 0 0 {name=l187 lab=fb}
C {lab_pin.sym} 160 1990 0 0 {name=l188 lab=vss}
C {capa.sym} 320 1960 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1930 0 0 {name=l189 lab=fb_n_2}
C {lab_pin.sym} 320 1990 0 0 {name=l190 lab=vss}
C {capa.sym} 480 1960 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1930 0 0 {name=l191 lab=gate_b}
C {lab_pin.sym} 480 1990 0 0 {name=l192 lab=vss}
C {capa.sym} 640 1960 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 1930 0 0 {name=l193 lab=gate_late_b}
C {lab_pin.sym} 640 1990 0 0 {name=l194 lab=vss}
C {capa.sym} 800 1960 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1930 0 0 {name=l195 lab=clock_b}
C {lab_pin.sym} 800 1990 0 0 {name=l196 lab=vss}
C {capa.sym} 960 1960 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1930 0 0 {name=l197 lab=m}
C {lab_pin.sym} 960 1990 0 0 {name=l198 lab=vss}
C {capa.sym} 1120 1960 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 1930 0 0 {name=l199 lab=m_b}
C {lab_pin.sym} 1120 1990 0 0 {name=l200 lab=vss}
C {capa.sym} 1280 1960 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 1930 0 0 {name=l201 lab=m_keep}
C {lab_pin.sym} 1280 1990 0 0 {name=l202 lab=vss}
C {capa.sym} 1440 1960 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1930 0 0 {name=l203 lab=reset_dly1}
C {lab_pin.sym} 1440 1990 0 0 {name=l204 lab=vss}
C {capa.sym} 0 2120 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2090 0 0 {name=l205 lab=reset_dly2}
C {lab_pin.sym} 0 2150 0 0 {name=l206 lab=vss}
C {capa.sym} 160 2120 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 2090 0 0 {name=l207 lab=reset_dly3}
C {lab_pin.sym} 160 2150 0 0 {name=l208 lab=vss}
C {capa.sym} 320 2120 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 2090 0 0 {name=l209 lab=reset_dly4}
C {lab_pin.sym} 320 2150 0 0 {name=l210 lab=vss}
C {capa.sym} 480 2120 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 2090 0 0 {name=l211 lab=reset_dly5}
C {lab_pin.sym} 480 2150 0 0 {name=l212 lab=vss}
C {capa.sym} 640 2120 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 2090 0 0 {name=l213 lab=reset_dly6}
C {lab_pin.sym} 640 2150 0 0 {name=l214 lab=vss}
C {capa.sym} 800 2120 0 0 {name=C16 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2090 0 0 {name=l215 lab=reset_dly7}
C {lab_pin.sym} 800 2150 0 0 {name=l216 lab=vss}
C {capa.sym} 960 2120 0 0 {name=C17 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 2090 0 0 {name=l217 lab=reset_dly8}
C {lab_pin.sym} 960 2150 0 0 {name=l218 lab=vss}
C {capa.sym} 1120 2120 0 0 {name=C18 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 2090 0 0 {name=l219 lab=reset_dly9}
C {lab_pin.sym} 1120 2150 0 0 {name=l220 lab=vss}
C {capa.sym} 1280 2120 0 0 {name=C19 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 2090 0 0 {name=l221 lab=rst_n}
C {lab_pin.sym} 1280 2150 0 0 {name=l222 lab=vss}
C {capa.sym} 1440 2120 0 0 {name=C20 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 2090 0 0 {name=l223 lab=rst_n_n_1}
C {lab_pin.sym} 1440 2150 0 0 {name=l224 lab=vss}
C {capa.sym} 0 2280 0 0 {name=C21 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2250 0 0 {name=l225 lab=s}
C {lab_pin.sym} 0 2310 0 0 {name=l226 lab=vss}
C {capa.sym} 160 2280 0 0 {name=C22 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 2250 0 0 {name=l243 lab=in_b}
C {lab_pin.sym} 160 2310 0 0 {name=l244 lab=vss}
C {capa.sym} 320 2280 0 0 {name=C23 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 2250 0 0 {name=l245 lab=clock}
C {lab_pin.sym} 320 2310 0 0 {name=l246 lab=vss}
