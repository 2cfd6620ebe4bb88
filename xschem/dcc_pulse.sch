v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
dcc_pulse.sch : one rising pulse per strobe edge
------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {A falling gate stops new pulses after two long-channel stages (about 0.4 ns at tt), which is
later than rx passes the last strobe edge and earlier than it passes the pad's return to VTT.
A pulse already started holds its footer through out, so the gate never cuts it short.} 200 -420 0 0 0.25 0.25 {}
T {Each strobe edge starts its own chain with a rising input, so both pulses are equally wide.
in_b delays the falling edge by one stage to cancel the slower rising edge of rx.} 200 -340 0 0 0.25 0.25 {}
T {The output stage equals a cell's, so the slave is driven as a master cell is.} 200 -260 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.27: gate block delay} 900 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=gate_b}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=hold_dly1}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.27: gate block delay} 1320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=hold_dly1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=gate_b}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP3 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.35: balances lost and extra edge margins} 1740 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=hold_dly1}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=gate_late_b}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.35: balances lost and extra edge margins} 2160 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=gate_late_b}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=hold_dly1}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: holds the footer, light on out} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=foot}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=out}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MP21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: keeper lets go during a pulse} 480 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=out}
C {lab_pin.sym} 440 250 0 1 {name=l31 lab=keep_mid}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static control} 1740 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=gate_b}
C {lab_pin.sym} 1700 250 0 1 {name=l43 lab=gate_en}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static control} 2160 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=gate_late_b}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=gate_en}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static control} 60 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=gate_en}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=gate_b}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=gate_en_mid}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static control} 480 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=gate_en_mid}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=gate_late_b}
C {lab_pin.sym} 440 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.0/2.0: falling edge lags by one stage} 900 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 440 0 0 {name=l58 lab=in}
C {lab_pin.sym} 860 470 0 1 {name=l59 lab=in_b}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.0/2.0: falling edge lags by one stage} 1320 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 410 0 1 {name=l61 lab=in_b}
C {lab_pin.sym} 1240 440 0 0 {name=l62 lab=in}
C {lab_pin.sym} 1280 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MP9 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 1740 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1660 440 0 0 {name=l66 lab=in}
C {lab_pin.sym} 1700 470 0 1 {name=l67 lab=rise_dly1}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MN9 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 2160 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 410 0 1 {name=l69 lab=rise_dly1}
C {lab_pin.sym} 2080 440 0 0 {name=l70 lab=in}
C {lab_pin.sym} 2120 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MP10 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 60 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=rise_dly1}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=rise_dly2}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MN10 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 480 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=rise_dly2}
C {lab_pin.sym} 400 660 0 0 {name=l78 lab=rise_dly1}
C {lab_pin.sym} 440 690 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=MP11 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 900 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 660 0 0 {name=l82 lab=rise_dly2}
C {lab_pin.sym} 860 690 0 1 {name=l83 lab=rise_end}
C {lab_pin.sym} 860 660 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MN11 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 1320 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=rise_end}
C {lab_pin.sym} 1240 660 0 0 {name=l86 lab=rise_dly2}
C {lab_pin.sym} 1280 690 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MP12 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 1740 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1660 660 0 0 {name=l90 lab=in_b}
C {lab_pin.sym} 1700 690 0 1 {name=l91 lab=fall_dly1}
C {lab_pin.sym} 1700 660 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MN12 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 2160 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=fall_dly1}
C {lab_pin.sym} 2080 660 0 0 {name=l94 lab=in_b}
C {lab_pin.sym} 2120 690 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 660 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MP13 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 60 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=fall_dly1}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=fall_dly2}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MN13 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 480 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 850 0 1 {name=l101 lab=fall_dly2}
C {lab_pin.sym} 400 880 0 0 {name=l102 lab=fall_dly1}
C {lab_pin.sym} 440 910 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=MP14 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 900 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 850 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 820 880 0 0 {name=l106 lab=fall_dly2}
C {lab_pin.sym} 860 910 0 1 {name=l107 lab=fall_end}
C {lab_pin.sym} 860 880 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MN14 L=0.27 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.27: sets pulse width} 1320 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 850 0 1 {name=l109 lab=fall_end}
C {lab_pin.sym} 1240 880 0 0 {name=l110 lab=fall_dly2}
C {lab_pin.sym} 1280 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MN15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.0: trigger on top of stack} 1740 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 850 0 1 {name=l113 lab=pulse_n}
C {lab_pin.sym} 1660 880 0 0 {name=l114 lab=in}
C {lab_pin.sym} 1700 910 0 1 {name=l115 lab=rise_mid}
C {lab_pin.sym} 1700 880 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MN16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.0: open rising window} 2160 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 850 0 1 {name=l117 lab=rise_mid}
C {lab_pin.sym} 2080 880 0 0 {name=l118 lab=rise_end}
C {lab_pin.sym} 2120 910 0 1 {name=l119 lab=foot}
C {lab_pin.sym} 2120 880 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.0: trigger on top of stack} 60 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=pulse_n}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=in_b}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=fall_mid}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MN18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.0: open falling window} 480 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1070 0 1 {name=l125 lab=fall_mid}
C {lab_pin.sym} 400 1100 0 0 {name=l126 lab=fall_end}
C {lab_pin.sym} 440 1130 0 1 {name=l127 lab=foot}
C {lab_pin.sym} 440 1100 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MN19 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=3.0: shared footer} 900 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1070 0 1 {name=l129 lab=foot}
C {lab_pin.sym} 820 1100 0 0 {name=l130 lab=gate_en}
C {lab_pin.sym} 860 1130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MP15 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: ends the pulse} 1320 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1070 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 lab=in}
C {lab_pin.sym} 1280 1130 0 1 {name=l135 lab=up_mid}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=MP16 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: ends the pulse} 1740 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1070 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 lab=rise_end}
C {lab_pin.sym} 1700 1130 0 1 {name=l139 lab=up_mid}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MP17 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: ends the pulse} 2160 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1070 0 1 {name=l141 lab=up_mid}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 lab=in_b}
C {lab_pin.sym} 2120 1130 0 1 {name=l143 lab=pulse_n}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP18 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: ends the pulse} 60 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=up_mid}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=fall_end}
C {lab_pin.sym} 20 1350 0 1 {name=l147 lab=pulse_n}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1320 0 0 {name=MP19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: holds pulse_n high} 480 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1290 0 1 {name=l149 lab=keep_mid}
C {lab_pin.sym} 400 1320 0 0 {name=l150 lab=gate_en}
C {lab_pin.sym} 440 1350 0 1 {name=l151 lab=pulse_n}
C {lab_pin.sym} 440 1320 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1320 0 0 {name=MP20 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2.6/1: cell output stage} 900 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1290 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 820 1320 0 0 {name=l154 lab=pulse_n}
C {lab_pin.sym} 860 1350 0 1 {name=l155 lab=out}
C {lab_pin.sym} 860 1320 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.6/1: cell output stage} 1320 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1290 0 1 {name=l157 lab=out}
C {lab_pin.sym} 1240 1320 0 0 {name=l158 lab=pulse_n}
C {lab_pin.sym} 1280 1350 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l160 lab=vss}
C {capa.sym} 0 1760 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1730 0 0 {name=l161 lab=out}
C {lab_pin.sym} 0 1790 0 0 {name=l162 lab=vss}
C {capa.sym} 160 1760 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1730 0 0 {name=l163 lab=gate_b}
C {lab_pin.sym} 160 1790 0 0 {name=l164 lab=vss}
C {capa.sym} 320 1760 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1730 0 0 {name=l165 lab=hold_dly1}
C {lab_pin.sym} 320 1790 0 0 {name=l166 lab=vss}
C {capa.sym} 480 1760 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1730 0 0 {name=l167 lab=keep_mid}
C {lab_pin.sym} 480 1790 0 0 {name=l168 lab=vss}
C {capa.sym} 800 1760 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1730 0 0 {name=l171 lab=gate_late_b}
C {lab_pin.sym} 800 1790 0 0 {name=l172 lab=vss}
C {capa.sym} 960 1760 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1730 0 0 {name=l173 lab=gate_en_mid}
C {lab_pin.sym} 960 1790 0 0 {name=l174 lab=vss}
C {capa.sym} 1120 1760 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 1730 0 0 {name=l175 lab=gate_en}
C {lab_pin.sym} 1120 1790 0 0 {name=l176 lab=vss}
C {capa.sym} 1280 1760 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 1730 0 0 {name=l177 lab=in_b}
C {lab_pin.sym} 1280 1790 0 0 {name=l178 lab=vss}
C {capa.sym} 1440 1760 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1730 0 0 {name=l179 lab=rise_dly1}
C {lab_pin.sym} 1440 1790 0 0 {name=l180 lab=vss}
C {capa.sym} 0 1920 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1890 0 0 {name=l181 lab=rise_dly2}
C {lab_pin.sym} 0 1950 0 0 {name=l182 lab=vss}
C {capa.sym} 160 1920 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1890 0 0 {name=l183 lab=rise_end}
C {lab_pin.sym} 160 1950 0 0 {name=l184 lab=vss}
C {capa.sym} 320 1920 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1890 0 0 {name=l185 lab=fall_dly1}
C {lab_pin.sym} 320 1950 0 0 {name=l186 lab=vss}
C {capa.sym} 480 1920 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1890 0 0 {name=l187 lab=fall_dly2}
C {lab_pin.sym} 480 1950 0 0 {name=l188 lab=vss}
C {capa.sym} 640 1920 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 1890 0 0 {name=l189 lab=fall_end}
C {lab_pin.sym} 640 1950 0 0 {name=l190 lab=vss}
C {capa.sym} 800 1920 0 0 {name=C16 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1890 0 0 {name=l191 lab=pulse_n}
C {lab_pin.sym} 800 1950 0 0 {name=l192 lab=vss}
C {capa.sym} 960 1920 0 0 {name=C17 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1890 0 0 {name=l193 lab=rise_mid}
C {lab_pin.sym} 960 1950 0 0 {name=l194 lab=vss}
C {capa.sym} 1120 1920 0 0 {name=C18 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 1890 0 0 {name=l195 lab=fall_mid}
C {lab_pin.sym} 1120 1950 0 0 {name=l196 lab=vss}
C {capa.sym} 1280 1920 0 0 {name=C19 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 1890 0 0 {name=l197 lab=foot}
C {lab_pin.sym} 1280 1950 0 0 {name=l198 lab=vss}
C {capa.sym} 1440 1920 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1890 0 0 {name=l199 lab=up_mid}
C {lab_pin.sym} 1440 1950 0 0 {name=l200 lab=vss}
