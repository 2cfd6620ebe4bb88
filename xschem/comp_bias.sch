v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
comp_bias.sch : foot bias with a like-device ripple gain
------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {bias_comp is the diode MREF. MSUB, two of its fingers, draws on its own
mirror leg with the vdd ripple coupled onto its gate, and what it leaves of
that leg is mirrored back into bias_comp.} 200 -460 0 0 0.25 0.25 {}
T {A large vdd step can take the share leg from MREF but never the own leg,
so the feet keep at least that current and the strobe is never lost.} 200 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {opin.sym} -200 -370 0 0 {name=p2 lab=bias_comp}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNREF L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=8, gate on vdd: reference set by the device drive} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPDIODE L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2 L=1: mirror input diode} 480 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=drain}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=drain}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 0 0 0 {name=RMIRROR L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=40: mirror gate filter} 900 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=drain}
C {lab_pin.sym} 840 30 0 1 {name=l10 lab=pgate}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=CMIRROR L=4 W=5 nf=1 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=5 L=4, m=4: holds the mirror gate to vdd at 10 MHz} 1320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPOWN L=1 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {m=2: own leg of MREF, the current floor} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=bias_comp}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MPSHARE L=1 W=1 nf=1 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {m=8: share leg, most of it taken by MSUB} 480 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 190 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 440 250 0 1 {name=l21 lab=share}
C {lab_pin.sym} 400 220 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 440 220 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MREF L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1 L=0.5: unit finger of the feet} 900 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 190 0 1 {name=l24 lab=bias_comp}
C {lab_pin.sym} 860 250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 220 0 0 {name=l26 lab=bias_comp}
C {lab_pin.sym} 860 220 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MSUB L=0.5 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {m=2: two unit fingers, k = 2} 1320 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 190 0 1 {name=l28 lab=share}
C {lab_pin.sym} 1280 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 1280 220 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MEXCESS L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit finger: carries the excess of the share leg} 60 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l32 lab=share}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=share}
C {lab_pin.sym} 20 440 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MEXMIRROR L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit finger: mirrors the excess} 480 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 410 0 1 {name=l36 lab=turn}
C {lab_pin.sym} 440 470 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 400 440 0 0 {name=l38 lab=share}
C {lab_pin.sym} 440 440 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MPTURN L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {m=4: keeps turn near 0.5 V at ss, -40 C} 900 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 410 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 860 470 0 1 {name=l41 lab=turn}
C {lab_pin.sym} 820 440 0 0 {name=l42 lab=turn}
C {lab_pin.sym} 860 440 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPEXCESS L=1 W=1 nf=1 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {m=5 against 4: trims the ripple gain to 2} 1320 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 410 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1280 470 0 1 {name=l45 lab=bias_comp}
C {lab_pin.sym} 1240 440 0 0 {name=l46 lab=turn}
C {lab_pin.sym} 1280 440 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 660 0 0 {name=RFILTER L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=40: with MFILTER, bias_dc about 1 us} 60 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 630 0 1 {name=l48 lab=bias_comp}
C {lab_pin.sym} 0 690 0 1 {name=l49 lab=bias_dc}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MFILTER L=4 W=5 nf=1 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=5 L=4, m=12: filter capacitor} 480 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 440 690 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 400 660 0 0 {name=l53 lab=bias_dc}
C {lab_pin.sym} 440 660 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 660 0 0 {name=RGATE L=80 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=80: MSUB gate at bias_dc at DC} 900 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 630 0 1 {name=l55 lab=bias_dc}
C {lab_pin.sym} 840 690 0 1 {name=l56 lab=gate}
C {lab_pin.sym} 820 660 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 660 0 0 {name=CCOUPLE model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {16 x 16: vdd ripple onto the MSUB gate, c = 0.97} 1320 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 630 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1260 690 0 1 {name=l59 lab=gate}
C {capa.sym} 0 880 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 850 0 0 {name=l60 lab=bias_comp}
C {lab_pin.sym} 0 910 0 0 {name=l61 lab=vss}
C {capa.sym} 160 880 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 850 0 0 {name=l62 lab=drain}
C {lab_pin.sym} 160 910 0 0 {name=l63 lab=vss}
C {capa.sym} 320 880 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 850 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 320 910 0 0 {name=l65 lab=vss}
C {capa.sym} 480 880 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 850 0 0 {name=l66 lab=share}
C {lab_pin.sym} 480 910 0 0 {name=l67 lab=vss}
C {capa.sym} 640 880 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 850 0 0 {name=l68 lab=turn}
C {lab_pin.sym} 640 910 0 0 {name=l69 lab=vss}
C {capa.sym} 800 880 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 850 0 0 {name=l70 lab=bias_dc}
C {lab_pin.sym} 800 910 0 0 {name=l71 lab=vss}
C {capa.sym} 960 880 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 850 0 0 {name=l72 lab=gate}
C {lab_pin.sym} 960 910 0 0 {name=l73 lab=vss}
