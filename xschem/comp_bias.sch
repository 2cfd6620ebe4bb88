v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
comp_bias.sch : foot bias with inverted vdd ripple
------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {bias_comp is bias_dc at DC. At 10 MHz the amplifier adds the vdd ripple to it,
inverted and scaled by the ratio of the load legs to the reference resistor
and by the gm/I of the amplifier.} 200 -420 0 0 0.25 0.25 {}
T {The amplifier drain sits 0.3 to 0.5 V below vdd, so it stays in saturation
with mismatch and at every corner run.} 200 -300 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {opin.sym} -200 -370 0 0 {name=p2 lab=bias_comp}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RREF L=16 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=16: about 10 uA of reference} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=reference}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MREF L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1 L=0.5: diode, matched to the feet and amplifier} 480 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=reference}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=reference}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 0 0 0 {name=RFILTER L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=40: with the gate below, about 1 us} 900 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 1 {name=l8 lab=bias_dc}
C {lab_pin.sym} 840 30 0 1 {name=l9 lab=reference}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MFILTER L=4 W=5 nf=1 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=5 L=4, m=24: filter capacitor} 1320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=bias_dc}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=RGATE L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=40: gate at bias_dc at DC} 1740 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 1680 30 0 1 {name=l16 lab=bias_dc}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CCOUPLE model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {16 x 16: most of the vdd ripple onto the gate} 2160 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CDIVIDE model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {6 x 6: trims the coupled share} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 1 {name=l20 lab=gate}
C {lab_pin.sym} 0 250 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MAMP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2 L=0.5: twice the diode current} 480 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 190 0 1 {name=l22 lab=drain}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 440 250 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 220 0 0 {name=RLOAD1 L=6.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=6.2: load, its ratio to RREF sets the gain} 900 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 190 0 1 {name=l26 lab=drain}
C {lab_pin.sym} 840 250 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 220 0 0 {name=RLOAD2 L=6.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=6.2: second leg, never one short leg} 1320 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 190 0 1 {name=l29 lab=drain}
C {lab_pin.sym} 1260 250 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1240 220 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 220 0 0 {name=RHOLD L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {L=40: bias_comp at bias_dc, no DC current} 1740 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 190 0 1 {name=l32 lab=bias_comp}
C {lab_pin.sym} 1680 250 0 1 {name=l33 lab=bias_dc}
C {lab_pin.sym} 1660 220 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 220 0 0 {name=CINJECT model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {12 x 12: drain ripple onto bias_comp} 2160 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 190 0 1 {name=l35 lab=drain}
C {lab_pin.sym} 2100 250 0 1 {name=l36 lab=bias_comp}
C {capa.sym} 0 640 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 610 0 0 {name=l37 lab=bias_comp}
C {lab_pin.sym} 0 670 0 0 {name=l38 lab=vss}
C {capa.sym} 160 640 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 610 0 0 {name=l39 lab=reference}
C {lab_pin.sym} 160 670 0 0 {name=l40 lab=vss}
C {capa.sym} 320 640 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 610 0 0 {name=l41 lab=bias_dc}
C {lab_pin.sym} 320 670 0 0 {name=l42 lab=vss}
C {capa.sym} 480 640 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 610 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 480 670 0 0 {name=l44 lab=vss}
C {capa.sym} 640 640 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 610 0 0 {name=l45 lab=drain}
C {lab_pin.sym} 640 670 0 0 {name=l46 lab=vss}
