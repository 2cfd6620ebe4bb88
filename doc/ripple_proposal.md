# Supply ripple in the strobe path

## 1. Design

The ripple term of the jitter row is cancelled by a compensation stage in the strobe path whose delay rises with vdd. The stage (comp_stage) is placed between dcc_toggle and strobe_buffer and contains two current-starved inverters in series. The NMOS foot of each inverter has its gate on bias_comp, which a small bias block (comp_bias) makes from a filtered DC level and the vdd ripple, inverted and scaled by an AC-coupled common-source amplifier of the kind first run for the slave (section 4). A higher vdd lowers bias_comp, so the stage slows by about as much as rx, dcc_pulse, the slave, dcc_toggle and strobe_buffer speed up.

The five DCDL cells, the master line, the detector and the loop are unchanged. The stage is outside the loop, so its DC delay adds to the insertion delay from pad to dqs_out and does not move the slave's delay against T/4. Changes of vdd much slower than the amplifier's coupling (about 120 ns) are not cancelled, as in the present path.

The first figures are given in the next table, from schematics with estimated wire loads and an SSTL_18 source. Sensitivity is the change of the pad to dqs_out delay for a step of vdd (section 5.1), and the sine figures are the peak-to-peak spread of that delay under a 20 mV peak-to-peak 10 MHz ripple (section 5.2).

| Figure | Present path | With the stage | Budget |
|---|---|---|---|
| pad to dqs_out at tt, rising / falling (ps/mV) | −1.22 / −1.14 | −0.03 / −0.08 | 0.8 in magnitude |
| pad to dqs_out at ss, rising / falling (ps/mV) | −1.45 / −1.34 | −0.27 / −0.28 | 0.8 in magnitude |
| pad to dqs_out at ff, rising / falling (ps/mV) | −0.94 / −0.87 | −0.16 / −0.18 | 0.8 in magnitude |
| pad to dqs_out at ss, −40 C, rising / falling (ps/mV) | −2.28 / −1.93 | −0.19 / −0.03 | 0.8 in magnitude |
| pad to dqs_out at ff, 1.71 V, 125 C, rising / falling (ps/mV) | −1.10 / −1.01 | −0.54 / −0.53 | 0.8 in magnitude |
| worst of the SSTL_15 runs (ps/mV) | −1.87 | −0.56 | 0.8 in magnitude |
| sine at ss, worse edge (ps p-p) | 28.8 | 7.4 | 16 |
| sine at ss, −40 C, worse edge (ps p-p) | 45.6 | 13.2 | 16 |

## 2. Placement

The stage is placed after dcc_toggle for three reasons. First, dcc_toggle gives a square wave with phases of 1.25 ns at 400 MHz, and every strobe edge passes exactly one starved pull-down (the rising dqs_out edge through the first inverter, the falling edge through the second). The two edges are matched by the foot widths, and the duty cycle stays at 49.2 to 50.0 % with SSTL_18 (section 5.4). Second, on the pulse path between dcc_pulse and the slave the stage would have to keep the width of pulses of 555 to 587 ps at ss, and the slave already loses pulses narrowed to 250 ps at some codes. An A-B pair whose two halves differ by corner would narrow them further. Third, the slave is driven by a cell output stage, as a master cell is. A stage in front of it would change its input edge and its match to the master cells, which was the fault of finding Q5 in the earlier proposal. After dcc_toggle the stage touches neither the slave nor the loop.

## 3. Circuit

### 3.1 Stage

The devices of comp_stage are listed in the following table. Both inverters use kit devices with junction areas, and the netlist is sim/ripple/comp_stage.spice.

| Device | Kit device | W / L (µm) | Purpose |
|---|---|---|---|
| xpa | pfet_01v8 | 2 / 0.15 | first inverter pull-up, falling dqs_out edge |
| xna | nfet_01v8 | 2 / 0.15 | first inverter pull-down |
| xfa | nfet_01v8 | 2.4 / 0.15, gate on bias_comp | starved foot, rising dqs_out edge |
| xpb | pfet_01v8 | 3 / 0.15 | second inverter pull-up, rising dqs_out edge |
| xnb | nfet_01v8 | 3 / 0.15 | second inverter pull-down |
| xfb | nfet_01v8 | 2.8 / 0.15, gate on bias_comp | starved foot, falling dqs_out edge |

The second foot is wider than the first. Its falling ramp drives strobe_buffer directly, and the slow ramp delays the buffer and adds to its supply sensitivity, so with equal feet the falling edge was over-compensated (section 6). The wire loads are 1.5 fF inside the stage and 2 fF on toggle_out and on the stage output.

### 3.2 Bias

comp_bias serves the stage alone. Its devices are listed in the following table.

| Device | Kit device | Size | Purpose |
|---|---|---|---|
| xref_r | res_xhigh_po_0p35 | l = 10 | reference current from vdd |
| xref_n | nfet_01v8 | 0.5 / 0.15 µm, diode | sets the foot level |
| xfilter_r, xfilter_c | res_xhigh_po_0p35, nfet_01v8 gate | l = 40, 24 × 5 / 4 µm | bias_dc, the reference with the ripple filtered out |
| xgate_r | res_xhigh_po_0p35 | l = 40 | amplifier gate held at bias_dc at DC |
| xcouple, xdivide | cap_mim_m3_1 | 10 × 10 and 16 × 16 µm | share of the vdd ripple on the amplifier gate, sets the gain |
| xamp | nfet_01v8 | 5.4 / 0.15 µm | common-source amplifier |
| xload1 to xload4 | res_xhigh_po_0p35 | four legs of l = 4 in parallel | amplifier load to vdd |
| xhold | res_xhigh_po_0p35 | l = 40 | bias_comp held at bias_dc at DC, no current |
| xinject | cap_mim_m3_1 | 12 × 12 µm | adds the drain ripple to bias_comp |

The amplifier is the one run for the slave, with xdivide raised from 13 × 13 µm to 16 × 16 µm because bias_comp carries only the two feet and so takes a larger share of the drain ripple. The load is four legs, never one short leg, because a single 1 µm leg once gave a false operating point with the drain at 20 V.

## 4. The earlier proposal

The earlier proposal starved the feet of all five DCDL cells on a filtered bias and fed the vdd ripple forward into the slave's feet. Its review (the project's design review, section 8) showed that the bias-level code copies stall the slave on a coarse code update (Q1), that a master code step moves the slave through the shared bias (Q2), that starved feet break the monotonic code-delay curve (Q3), and that the fed-forward slave no longer matches the master cells (Q5). It was dropped. Its feed-forward amplifier worked (7.7 ps peak to peak on a 20 mV, 10 MHz sine at ss, −40 C), and it is reused here on a stage that the loop does not contain.

## 5. First figures

Every figure in this section was made by `signoff sim sim/ripple.toml BENCH --corner C` in this worktree, from schematics with estimated wire loads (development decks, no row). Each corner ran the slave on its lock code: 27 at tt, 9 at ss, 49 at ff and 12 at ss, −40 C. At ff, 1.71 V, 125 C the code is 31, estimated by interpolating the master line's span at that point (1.554 ns at code 0, 9.341 ns at code 255) to 2.5 ns, since no lock code has been measured there.

### 5.1 Static sensitivity

The deck comp runs the present path (strobe_path) and the path with the stage (strobe_path_comp) side by side from one SSTL_18 pad at 400 MHz into 100 fF each. vdd, vdd_path and the stage's supply step together by ±10 mV at 0.2 ns, and the edges are taken 7 to 13 ns after the step, inside the amplifier's coupling time constant. The results are given in the following table.

| Corner | Code | Source | Present path, rising / falling (ps/mV) | With the stage, rising / falling (ps/mV) | Stage alone, rising / falling (ps/mV) | bias_comp for +20 mV (mV) |
|---|---|---|---|---|---|---|
| tt | 27 | SSTL_18 | −1.223 / −1.140 | −0.027 / −0.077 | +1.076 / +0.678 | −18.0 |
| ss | 9 | SSTL_18 | −1.449 / −1.338 | −0.269 / −0.276 | +1.049 / +0.700 | −18.9 |
| ff | 49 | SSTL_18 | −0.944 / −0.865 | −0.155 / −0.183 | +0.715 / +0.496 | −12.5 |
| ss, −40 C | 12 | SSTL_18 | −2.279 / −1.929 | −0.185 / −0.029 | +1.878 / +0.810 | −22.3 |
| ff, 1.71 V, 125 C | 31 | SSTL_18 | −1.098 / −1.006 | −0.542 / −0.530 | +0.488 / +0.476 | −8.4 |
| ss, −40 C | 12 | SSTL_15 | −1.872 / −1.810 | +0.224 / +0.091 | +1.879 / +0.809 | −22.3 |
| tt | 27 | SSTL_15 | −1.135 / −1.096 | +0.062 / −0.033 | +1.076 / +0.677 | −18.0 |
| ss | 9 | SSTL_15 | −1.331 / −1.283 | −0.151 / −0.222 | +1.050 / +0.699 | −18.9 |
| ff | 49 | SSTL_15 | −0.865 / −0.859 | −0.077 / −0.178 | +0.715 / +0.495 | −12.5 |
| ff, 1.71 V, 125 C | 31 | SSTL_15 | −0.989 / −1.031 | −0.432 / −0.556 | +0.488 / +0.476 | −8.4 |

The stage alone is timed from toggle_out to its output at half the supply. Its figures do not add up to the difference of the two paths, because the starved falling ramp at the stage output also delays strobe_buffer and gives it a positive sensitivity of its own. Only the pad to dqs_out figure has a meaning for the budget.

At every corner the path with the stage is within ±0.55 ps/mV on both edges. The largest figure is at ff, 1.71 V, 125 C, where the amplifier's gain is lowest (bias_comp moves −8.4 mV for 20 mV of vdd against −22.3 mV at ss, −40 C). The gain follows the corners in the right direction, rising where the path moves most.

### 5.2 Sinusoidal ripple

The deck comp_sine runs both paths with a 20 mV peak-to-peak 10 MHz sine on every rail from time zero. The strobe starts at 800 ns, over five time constants of the amplifier's coupling, and the pad to dqs_out delay of every edge over one ripple period (40 strobe periods) is taken. The results are given in the following table.

| Corner | Code | Present path, rising / falling (ps p-p) | With the stage, rising / falling (ps p-p) | bias_comp (mV p-p) |
|---|---|---|---|---|
| ss | 9 | 28.8 / 26.7 | 7.4 / 7.1 | 49.6 |
| ss, −40 C | 12 | 45.6 / 38.6 | 12.4 / 13.2 | 49.2 |

Both are inside the 16 ps ripple share, but the sine leaves more than the static steps predict (3.7 and 5.5 ps at ss, −40 C and ss). The cause is the phase of the feed-forward. A sine fitted to the edge list that the deck prints puts the compensation term (the path with the stage less the present path) 15 degrees ahead of its ideal phase on both edges at both corners, with an amplitude of 1.06 and 0.95 times that of the present path at ss, −40 C and ss. The fit was made outside the project and is not a deck figure. The lead comes from the two high-pass sections, xgate_r with xcouple and xdivide, and xhold with xinject, whose time constants are about 120 ns each if the lead is shared equally (estimate). A 15 degree lead alone leaves about a quarter of the cancelled term, which is the residue seen. Longer xgate_r and xhold lower the lead. With both at l = 120 (`--at hold=120`), so three times the time constant, and the strobe started at 1.2 µs, the sine at ss, −40 C gave the figures in the next table. The fit then puts the lead at 6 to 7 degrees, and the compensation term at 1.08 and 1.18 times the present path on the rising and falling edges, so over-compensation becomes the larger share of the residue. This run measured times to seven digits, which at 1.2 µs limits its delays to 1 ps steps.

| Corner | Code | xgate_r, xhold | Present path, rising / falling (ps p-p) | With the stage, rising / falling (ps p-p) | bias_comp (mV p-p) |
|---|---|---|---|---|---|
| ss, −40 C | 12 | l = 40 | 45.6 / 38.6 | 12.4 / 13.2 | 49.2 |
| ss, −40 C | 12 | l = 120 | 45 / 39 | 7 / 9 | 48.5 |

### 5.3 Burst history

The deck comp_burst drives comp_stage and its bias from an inverter of the strength of the dcc_toggle output, into strobe_buffer and 100 fF, with six BL8 bursts (four 400 MHz periods) starting 50 ns apart on a clean supply. The first burst follows rest from the operating point, and its first edge is the lone edge. The results are given in the following table.

| Corner | Lone edge, rising / falling dqs_out (ps) | Largest change of a burst edge from the lone edge (ps) | bias_comp within an edge, up / down (mV) | bias_comp carried to the last burst (mV) |
|---|---|---|---|---|
| tt | 222.3 / 153.5 | +0.10 | +23.8 / −9.7 | −0.04 |
| ss | 244.0 / 177.2 | +0.05 | +21.5 / −8.4 | −0.05 |
| ff | 195.4 / 137.5 | +0.19 | +23.4 / −9.6 | −0.05 |
| ss, −40 C | 267.1 / 168.5 | +0.04, −0.04 | +18.4 / −8.7 | −0.03 |
| ff, 1.71 V, 125 C | 225.7 / 179.7 | +0.12 | +23.7 / −9.0 | −0.07 |

The starved feet kick bias_comp by up to 24 mV through their gate-drain capacitance on every edge. Every burst edge is within 0.2 ps of the lone edge, so the kick has decayed by the next edge, and at most 0.07 mV is left when the last burst starts. The burst history of the stage is below 0.2 ps at every corner, against a budget of 5 ps for the whole path.

### 5.4 Delay, duty and spread

The stage's DC delay, the duty cycle and shortest phase of dqs_out at 400 MHz, and the amplifier's operating point are given in the following table, from the nominal run of the deck comp. The operating point was found with no nodeset at every corner.

| Corner | Stage delay, rising / falling (ps) | Present path, rising / falling (ps) | With the stage, rising / falling (ps) | Duty (%) | Shortest phase (ps) | Amplifier drain (V) | bias_comp (V) |
|---|---|---|---|---|---|---|---|
| tt | 224.9 / 163.2 | 1240.7 / 1234.3 | 1466.7 / 1460.9 | 49.73 | 1243.3 | 0.493 | 0.877 |
| ss | 246.0 / 189.8 | 1405.6 / 1404.8 | 1651.4 / 1653.8 | 49.95 | 1239.9 | 0.409 | 0.874 |
| ff | 199.0 / 144.1 | 1115.9 / 1099.0 | 1316.0 / 1298.2 | 49.24 | 1230.9 | 0.444 | 0.870 |
| ss, −40 C | 272.2 / 183.2 | 1430.4 / 1415.6 | 1701.4 / 1690.2 | 49.38 | 1223.3 | 0.322 | 0.937 |
| ff, 1.71 V, 125 C | 228.0 / 186.9 | 1248.2 / 1241.4 | 1479.0 / 1469.3 | 49.57 | 1239.2 | 0.636 | 0.799 |
| ss, −40 C, SSTL_15 | 272.2 / 183.2 | 1394.7 / 1432.7 | 1665.6 / 1707.3 | 51.47 | 1209.5 | 0.322 | 0.937 |
| tt, SSTL_15 | 224.9 / 163.2 | 1239.9 / 1260.1 | 1465.9 / 1486.7 | 50.77 | 1230.7 | 0.493 | 0.877 |
| ss, SSTL_15 | 246.0 / 189.8 | 1400.0 / 1436.6 | 1645.8 / 1685.6 | 51.42 | 1211.3 | 0.409 | 0.874 |
| ff, SSTL_15 | 199.0 / 144.2 | 1122.1 / 1120.0 | 1322.2 / 1319.3 | 49.81 | 1245.4 | 0.444 | 0.870 |
| ff, 1.71 V, 125 C, SSTL_15 | 228.0 / 186.9 | 1256.9 / 1257.7 | 1487.8 / 1485.7 | 49.86 | 1246.5 | 0.636 | 0.799 |

The stage adds 199 to 275 ps to the pad to dqs_out delay over these corners, a spread of 76 ps. The duty cycle and shortest phase are taken over two periods of dqs_out after the step, on a clean nominal supply, and stay inside the duty row (50 ± 3 %, no phase below 1125 ps). They have not been taken across a code step. With SSTL_15 the present path's rising and falling delays already differ by 37 ps at ss (the skew of rx), and the stage changes that difference by 3 ps. The amplifier drain sits at 0.32 V at ss, −40 C, near the edge of saturation, as on the slave.

### 5.5 Start-up and power

The deck comp_bias ramps vdd from 0 V in 1 µs with comp_bias alone, loaded by 20 fF for the feet, and takes the time at which bias_comp last crosses 99 % of its level at 40 µs. It also solves the operating point with no nodeset. The results are given in the following table.

| Corner | Operating point, drain / bias_comp (V) | Settling to 99 % after the ramp (µs) | Overshoot (mV) | Current (µA) | Power (µW) |
|---|---|---|---|---|---|
| tt | 0.493 / 0.877 | 8.3 | 0 | 191.5 | 344.7 |
| ss | 0.409 / 0.874 | 10.4 | 0 | 164.9 | 282.0 |
| ff | 0.444 / 0.870 | 6.4 | 0 | 249.3 | 471.2 |
| ss, −40 C | 0.322 / 0.937 | 10.6 | 0 | 174.5 | 298.4 |
| ff, 1.71 V, 125 C | 0.636 / 0.799 | 6.3 | 0 | 187.7 | 320.9 |

The operating point without a nodeset matched the settled end of the ramp at every corner, and no false point was found. The ramp starts from 0 V, so the settling time counts from the start of the ramp.

### 5.6 Runs

The runs that made these figures are listed in the next table, with their CPU time on one core each.

| Run | Command | CPU time |
|---|---|---|
| static, SSTL_18 | `signoff sim sim/ripple.toml comp --corner tt --at code=27` (and `--corner ss --at code=9`, `--corner ff --at code=49`, `--corner ss_cold --at code=12`, `--corner ff_hot --at code=31`) | 2.6, 2.9, 3.3, 2.9 and 2.7 min |
| static, SSTL_15 | the same with `--at source=15` at ss_cold, ff_hot, ss, tt and ff | 3.6, 3.2, 2.9, 2.8 and 3.3 min |
| sine | `signoff sim sim/ripple.toml comp_sine --corner ss --at code=9` (and `--corner ss_cold --at code=12`) | 11.1 and 9.6 min |
| sine, longer coupling | `signoff sim sim/ripple.toml comp_sine --corner ss_cold --at code=12 --at hold=120 --at settle=1.2e-6` | 12.8 min |
| static, half amplifier | `signoff sim sim/ripple.toml comp --corner C --at code=N --at amp=2.7 --at leg=8` at ss_cold, ff_hot and tt | 3.8, 3.7 and 3.5 min |
| start-up, half amplifier | `signoff sim sim/ripple.toml comp_bias --corner C --at amp=2.7 --at leg=8` at tt, ss_cold, ff_hot and ff | about 2 s each |
| start-up, longer coupling | `signoff sim sim/ripple.toml comp_bias --corner C --at hold=120` at ss_cold and ff_hot | about 2 s each |
| burst | `signoff sim sim/ripple.toml comp_burst --corner C` at tt, ss, ff, ss_cold and ff_hot | about 20 s each |
| start-up and power | `signoff sim sim/ripple.toml comp_bias --corner C` at the same corners | about 2 s each |

The corners ss_cold and ff_hot of sim/corners.toml are ss devices at 1.71 V and −40 C, and ff devices at 1.71 V and 125 C.

## 6. Design notes

The following failures were met while sizing the stage, with the deck comp at tt, ss, −40 C and ff, and with the deck comp_sine at ss, −40 C.

| Case | Cause | Fix |
|---|---|---|
| With a 2 µm first foot, a 4 µm second foot and the second inverter at 4 µm, the stage's rising delay was 299 ps and its falling delay 138 ps at tt, and the path moved +1.38 ps/mV rising against −0.06 ps/mV falling | the first inverter drove 8 µm of gate on half the foot width of the second | second inverter reduced to 3 µm, feet 2.4 and 2.4 µm |
| With equal feet of 2.4 µm and xdivide at 13 µm the path moved +0.73 / +1.42 ps/mV at ss, −40 C, over-compensated on both edges and most on the falling one | the amplifier gain was 1.57 at ss, −40 C, higher than on the slave, since bias_comp carries little gate, and the slow falling ramp of the second inverter delays strobe_buffer with a sensitivity of its own | xdivide raised to 16 µm for about three quarters of the gain |
| With the second foot at 3.2 µm the duty cycle fell to 48.1 % at ss, −40 C, and the falling edge moved −0.35 ps/mV against −0.19 rising | the falling edge became 44 ps faster than the rising one | second foot set to 2.8 µm, which gives 49.4 % and −0.03 ps/mV |
| With the final sizes the 10 MHz sine left 12.4 / 13.2 ps at ss, −40 C, against 3.7 ps from the static steps | the feed-forward leads by about 15 degrees through its two high-pass sections, which the static steps cannot see | longer xgate_r and xhold (section 8, item 2) |

## 7. Cost

The cost in power and area is given in the following table. The area is estimated from the device sizes and has not been drawn.

| Item | Figure | Source |
|---|---|---|
| comp_bias current (µA) | 191.5 at tt, 164.9 at ss, 249.3 at ff, 174.5 at ss, −40 C, 187.7 at ff, 1.71 V, 125 C | deck comp_bias |
| comp_bias and comp_stage power at 400 MHz (µW) | 381.6 at tt, 316.5 at ss, 511.5 at ff, 330.0 at ss, −40 C, 358.1 at ff, 1.71 V, 125 C | deck comp, nominal run, current of the stage's own supply |
| power row at tt (mW) | about 2.96 against 3, from 2.58 in the last CI run plus 0.38 | estimate |
| comp_bias area | about 800 µm², of which 480 µm² the filter gate, with the 500 µm² of MIM capacitors over the devices | estimate |
| comp_stage area | six devices, below 20 µm² | estimate |

Most of the power is the amplifier, and it takes nearly all of the power row's margin at tt. Half the amplifier width on load legs of twice the length (`--at amp=2.7 --at leg=8`) keeps the gain at half the current, and was run with static steps at three corners, as given in the next table. Its drain sits higher, further from the edge of saturation, and its gain at ff, 1.71 V, 125 C is higher than the full amplifier's. The sine, the burst and the SSTL_15 cases have not been run with it.

| Corner | Code | Drain (V) | bias_comp for +20 mV (mV) | With the stage, rising / falling (ps/mV) | Duty (%) | Stage and bias power (µW) | Bias settling (µs) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 0.593 | −18.2 | −0.101 / −0.165 | 49.66 | 207.4 | 8.3 |
| ss, −40 C | 12 | 0.449 | −22.6 | −0.285 / −0.162 | 49.29 | 175.0 | 10.3 |
| ff, 1.71 V, 125 C | 31 | 0.766 | −11.6 | −0.393 / −0.413 | 49.51 | 191.3 | 6.4 |

With it the power row at tt would be about 2.79 mW against 3 mW (estimate). The operating point was found with no nodeset at tt, ss, −40 C, ff and ff, 1.71 V, 125 C (deck comp_bias), and no false point was found.

## 8. Open points

The following points have not been run or are known to fall short. Each must be closed before the stage is built into the product.

| Item | Case | State |
|---|---|---|
| 1 | The stage and its bias add 0.38 mW at tt, which takes the power row from 2.58 mW to about 2.96 mW against 3 mW. The half amplifier (section 7) cuts this to 0.21 mW, and was run with static steps at tt, ss, −40 C and ff, 1.71 V, 125 C only. Its drain pole moves, so its phase at 10 MHz must be run with the sine. | three corners run |
| 2 | The feed-forward leads by about 15 degrees at 10 MHz, so the sine leaves 12.4 and 13.2 ps at ss, −40 C against 3.7 ps from the static steps. With xgate_r and xhold at l = 120 (`--at hold=120`) the sine at ss, −40 C gave 7 and 9 ps (section 5.2), and the static steps gave +0.05 / +0.21 ps/mV at ss, −40 C and −0.41 / −0.40 ps/mV at ff, 1.71 V, 125 C (`signoff sim sim/ripple.toml comp --corner ss_cold --at code=12 --at hold=120`, 3.1 min, and `--corner ff_hot --at code=31 --at hold=120`, 3.4 min). The remaining residue is over-compensation of 8 to 18 %, which a slightly larger xdivide would take out. The longer resistors triple the coupling time constant to about 360 ns. After the supply ramp bias_comp then settles in 13.2 µs at ss, −40 C with 41 mV of overshoot, and in 7.4 µs at ff, 1.71 V, 125 C (deck comp_bias with `--at hold=120`), with the operating point found at both. The other corners and SSTL_15 have not been run with them. | two corners run |
| 3 | bias_comp settles to 99 % 6.3 to 10.6 µs after a 1 µs supply ramp, while lock from reset takes at most 128 reference cycles. The stage is outside the loop, so lock is not disturbed, but reads before the bias settles see a stage delay off its final value, or a stalled stage while bias_comp is still low. A bias-ready condition for the first read, or the power-up time in the datasheet, is needed, and a start-up bench through the first reads has not been run. | not run |
| 4 | The sine was run at ss and ss, −40 C only, with SSTL_18. tt, ff, ff, 1.71 V, 125 C and every SSTL_15 case were run with static steps only. | two corners run |
| 5 | The strobe bench (jitter_pp with the lock pair, the carry pair, bursts and the ripple's phase, and duty across a code step) has not been run on the path with the stage, because the product is not changed before review. | not run |
| 6 | The feet run at low overdrive, so their mismatch moves the stage delay and the duty cycle. The duty row with mismatch and the crossings of passives against transistors (ss_lowrc, ff_highrc), which move the amplifier's load and so its gain, have not been run. | not run |
| 7 | The stage adds 199 to 275 ps of insertion delay from pad to dqs_out, and its spread over corners is 76 ps. The datasheet must carry it. | measured |
| 8 | The ripple is on vdd only. bias_comp is referred to vss, so ground bounce enters the stage directly, and it has not been studied. | not run |
| 9 | The lock code at ff, 1.71 V, 125 C is an estimate (31), and the path there has the least margin (−0.54 ps/mV SSTL_18, −0.56 ps/mV SSTL_15), since the amplifier's gain is lowest hot. | estimate |
| 10 | The amplifier drain sits at 0.32 V at ss, −40 C, near the edge of saturation. | measured |
| 11 | The stage and its bias are SPICE in sim/ripple only. An xschem leaf, its layout and an extracted run are needed before the stage enters the product. | not done |

## 9. As built

The stage entered the product as the xschem leaves comp_stage and comp_bias, placed in strobe_path between dcc_toggle and strobe_buffer with both on vdd_path. Review findings R1, R2 and R6 changed the bias. The reference diode, the amplifier and the starved feet share L = 0.5 µm, so the amplifier current and the foot currents are width ratios of the reference current, and the diode and feet have 7 to 11 times the area of the first design. The amplifier gate follows most of the vdd ripple through a large coupling capacitor. Its resistor load carries 20 µA, so the drain sits 0.3 to 0.5 V below vdd and stays in saturation, and the gain is the ratio of the load legs to the reference resistor times the amplifier's gm/I. The devices that changed are listed in the following table. The filter, xgate_r, xhold, xinject and the four inverter devices are as in section 3.

| Device | Kit device | Size | Purpose |
|---|---|---|---|
| RREF | res_xhigh_po_0p35 | l = 16 | reference current from vdd |
| MREF | nfet_01v8 | 1 / 0.5 µm, diode | sets bias_dc, matched to MAMP and the feet |
| CCOUPLE, CDIVIDE | cap_mim_m3_1 | 16 × 16 and 6 × 6 µm | most of the vdd ripple onto the amplifier gate |
| MAMP | nfet_01v8 | 2 / 0.5 µm | common-source amplifier at twice the reference current |
| RLOAD1, RLOAD2 | res_xhigh_po_0p35 | two legs of l = 6.2 in parallel | amplifier load to vdd |
| MFA | nfet_01v8 | 7.8 / 0.5 µm | starved foot, rising dqs_out edge |
| MFB | nfet_01v8 | 9 / 0.5 µm | starved foot, falling dqs_out edge |

The development decks reach the leaves through sim/ripple/comp_stage.spice, whose subcircuits comp_stage_dev and comp_bias_dev only wrap comp_stage and comp_bias, so no device is written twice. The sweeps of section 5 and of the review (``--at amp=``, ``--at hold=`` and the like) were run on an earlier copy with its sizes as parameters, and the wrappers no longer take them.

### 9.1 Figures

The strobe bench's figures with the stage are given in the following table, from `signoff sim signoff/joist.toml strobe --corner C --at period=2.5e-9` (schematic, estimated wire loads). The bench now lets the ripple run 1.2 µs before the first burst, and the ripple term steps the rails 15 ns before its edge. The ss, −40 C row adds `--at temp=-40`. The figures before the stage are from the bench and path of commit 100cca3 at the same corners.

| Corner | jitter_pp before / with the stage (ps) | Ripple term (ps) | Code step (ps) | Burst history (ps) | Duty (%) | Shortest phase (%) | Wrong edges |
|---|---|---|---|---|---|---|---|
| tt | 36.91 / 14.26 | 5.35 | 8.33 | 2.59 | 51.00 | 48.98 | 0 |
| ss | 52.05 / 30.39 | 15.05 | 10.27 | 10.08 | 51.70 | 48.22 | 0 |
| ff | 28.63 / 12.26 | −0.83 | 6.99 | −0.60 | 49.45 | 49.32 | 0 |
| ss, 1.71 V, −40 C | 70.93 / 28.18 | 1.26 | 10.11 | 13.31 | 51.75 | 48.13 | 0 |

The power, mismatch, crossing and large-step figures are given in the next table. The static sensitivity is taken by the deck comp (sim/review2.toml, bench crossing) 7 to 13 ns after a ±10 mV step of every rail, on the path with the stage. The mismatch runs drive the stage from an inverter into strobe_buffer (sim/review2.toml, bench stage_mismatch, 30 fixed-seed samples).

| Figure | Result | Run |
|---|---|---|
| loop bench power row at tt | 2.657 mW, of which 85.5 µW the stage and bias (2.58 mW without them in the clean-clone CI run of commit d0ffcbd) | `signoff sim signoff/joist.toml loop --corner tt -j 3` |
| duty at 250 MHz, ss | 51.08 %, shortest phase 48.90 %, no wrong edge | `signoff sim signoff/joist.toml strobe --corner ss --at period=4e-9 --at temp=125` |
| duty over 30 samples, ss, −40 C / tt | 48.54 to 49.35 % / 49.30 to 49.82 % (48.36 to 48.70 % and 49.15 to 49.40 % without the stage) | `signoff sim sim/review2.toml stage_mismatch --corner ss_cold --samples 30 -j 2`, and `--corner tt` |
| bias_comp step for +20 mV over 30 samples, ss, −40 C / tt | −35.4 to −48.8 mV (−41.8 nominal) / −28.5 to −36.5 mV (−32.2 nominal) | the same runs |
| amplifier drain over 30 samples, ss, −40 C / tt | 1.21 to 1.39 V / 1.28 to 1.43 V | the same runs |
| path with the stage, rising / falling (ps/mV) | −0.06 / −0.09 at tt, −0.56 / −0.51 at ss, +0.26 / +0.18 at ff | `signoff sim sim/review2.toml crossing --corner tt --at code=27` (ss code 9, ff code 49) |
| path with the stage at ss_lowrc / ff_highrc (ps/mV) | −1.07 / −1.00 and +1.46 / +1.28, bias_comp step −19.0 and −47.8 mV | `signoff sim sim/review2.toml crossing --corner ss_lowrc --at code=9` and `--corner ff_highrc --at code=49` |
| jitter_pp at ss_lowrc / ff_highrc | 41.65 ps (ripple term 23.88 ps) / 37.27 ps (ripple term −21.17 ps) | `signoff sim sim/strobe_corners.toml strobe --corner ss_lowrc --at period=2.5e-9` (and `--corner ff_highrc`) |
| 20 mV, 10 MHz sine settled for 800 ns, ss, −40 C, code 12 | 19.7 / 20.3 ps peak to peak, rising / falling, bias_comp 105.9 mV peak to peak (45.6 / 38.6 ps for the present path and 12.4 / 13.2 ps for the first design, section 5.2) | `signoff sim sim/ripple.toml comp_sine --corner ss_cold --at code=12` |
| path with the stage for ±50 mV, ss, −40 C (ps/mV) | +2.07 rising, +3.76 falling, bias_comp −206 mV for 100 mV | `signoff sim sim/review2.toml large_step --corner ss_cold --at code=12 --at step=50m` |

Every figure is from schematics with estimated wire loads. The stage adds 120 to 167 ps to the pad to dqs_out delay at tt, ss and ff, against the present path of section 5.4 (deck comp).

### 9.2 Open points

The gain still follows the resistor corner. The load current is a ratio of the reference, but the reference current, and with it the overdrive of MAMP and of the feet and the stage's delay, rises at low resistance. At ss_lowrc the bias_comp step falls to −19.0 mV from −28.4 mV at ss, and at ff_highrc it rises to −47.8 mV from −34.6 mV at ff, so the jitter row would be missed at both crossings. A reference and a load made of like MOS devices would remove the resistor from the gain, and has not been tried. The load legs were lengthened from l = 5.4 to 6.2 to take jitter_pp at ss from 34.08 to 30.39 ps, which over-compensates the cold corner (jitter_pp 19.29 ps at l = 5.4 and 28.18 ps at l = 6.2, and the sine above). The compensation is also far from linear for ±50 mV steps, since the feed-forward gain is about twice that of the first design.

### 9.3 With the delay cell without burst history

The figures of section 9.1 were taken with the earlier delay cell, on a bench that took the ripple term from a step of the rails and met the bursts at the supply's peak and trough, so they show the stage's gain but not its phase. With the buffered delay cell without burst history, and the bench sampling the path over one settled ripple period and placing the bursts on its slowest phase, jitter_pp is 16.27 ps at tt, 23.34 ps at ss and 25.57 ps at ff, and 41.38 ps at ss, 1.71 V, −40 C (`signoff sim signoff/joist.toml strobe --corner C --at period=2.5e-9`, commit f279ffc, schematic). The ripple terms on the settled sine are 5.60, 10.44, 10.85 and 14.75 ps, and the slowest phase lies 90, 0, 135 and 180 degrees after the supply trough, so the stage over-compensates at ss, −40 C. The stage with its bias draws 85.5 µW at tt in the loop bench, where the power row is 2.59 mW (clean-clone CI run of commit 138f874).

## 10. Gain set by like devices

### 10.1 Design

This section proposes a bias for comp_bias whose ripple gain is set by ratios of like devices, to replace the bias of section 9 without a change to the stage's placement or the rest of the path. The stage is still the two starved inverters after dcc_toggle, with feet at L = 0.5 µm on bias_comp (section 9). The feet are drawn as 8 and 9 unit fingers of 1 / 0.5 µm, the unit of the bias's own nfet_01v8 devices.

bias_comp is the gate of an nfet_01v8 diode (MREF, one unit finger), fed by two legs of a PMOS mirror. The own leg feeds bias_comp directly. The share leg feeds a second node, where MSUB (two unit fingers) takes most of it, and the current that MSUB leaves is mirrored back into bias_comp. MSUB's gate is held at the filtered level bias_dc at DC, so MREF and MSUB run at one current density and MSUB carries k = 2 times the diode current. At 10 MHz the mirror currents are held constant, and a MIM capacitor couples a share c = 0.97 of the vdd ripple onto the gate of MSUB. MSUB then takes more of the share leg when vdd rises, and MREF, whose current density the feet copy, gives up the same amount times the gain g of the return mirror. Because MREF and MSUB have the same gm/I, bias_comp moves by

Δbias_comp = −g k c Δvdd

to first order at any corner, temperature or current density. The return mirror is 5 to 4 unit fingers, which trims the measured gain to −2.02 to −2.09 at seven corners (section 10.4). The nominal ratios give g k c = 2.4, and where the difference is lost was not separated by a run.

A large supply step can take the whole share leg from MREF, but never the own leg, which is about 60 % of the diode current. bias_comp therefore falls by at most 40 to 55 mV whatever the step, so the feet are never starved and the stage can slow the strobe by a bounded amount only. The ripple of 20 mV peak to peak moves bias_comp by about ±20 mV, inside that limit, and a step of more than about +20 mV is clipped.

The reference current comes from an nfet_01v8 with its gate on vdd (MNREF, 0.42 / 8 µm) into a PMOS diode. MNREF is in triode (drain at 0.39 to 0.64 V), so the reference is set by MNREF and the PMOS diode together, and it follows the drive of the path's own devices with no resistor to set it. A resistor and a PMOS gate capacitor to vdd hold the mirror gate at a fixed source-gate voltage at 10 MHz, so the ripple of the reference current does not reach bias_comp. Resistors remain only where they set time constants (the mirror gate filter, bias_dc and the coupling), and they move the phase of the compensation by a few degrees but not its gain.

The circuit is the development netlist sim/like/comp_bias.spice, with the stage of sim/like/comp_stage.spice. `sim/like/netlists.sh` links the product netlists of build/netlist into build/like with those two cells exchanged, and sim/like.toml runs the existing development decks (comp, comp_sine, comp_bias, large_step and stage_mismatch) and the sign-off strobe bench on them, so no circuit of the path is copied. The deck bias_gain (sim/like/bias_gain.sp) runs the bias alone with the stage's feet as its load. The step deck comp runs the strobe path without the stage (sim/ripple/strobe_path_plain.spice) beside the path with it, as its uncompensated reference.

### 10.2 Circuit

The devices of comp_bias are listed in the following table. Every MOS device carries its junction areas, and the nfet_01v8 devices at L = 0.5 µm are unit fingers of 1 µm.

| Device | Kit device | Size | Purpose |
|---|---|---|---|
| MNREF | nfet_01v8 | 0.42 / 8 µm, gate on vdd | reference current, set by the device drive |
| MPDIODE | pfet_01v8 | 2 / 1 µm, diode | mirror input |
| RMIRROR | res_xhigh_po_0p35 | l = 40 | mirror gate filter, time constant only |
| CMIRROR | pfet_01v8 gate to vdd | 4 × 5 / 4 µm | holds the mirror gate to vdd at 10 MHz |
| MPOWN | pfet_01v8 | 2 × 1 / 1 µm | own leg of MREF, the current floor |
| MPSHARE | pfet_01v8 | 8 × 1 / 1 µm | share leg, most of it taken by MSUB |
| MREF | nfet_01v8 | 1 × 1 / 0.5 µm, diode | sets bias_comp, a unit finger of the feet |
| MSUB | nfet_01v8 | 2 × 1 / 0.5 µm | k = 2, gate carries the coupled ripple |
| MEXCESS, MEXMIRROR | nfet_01v8 | 1 × 1 / 0.5 µm each | diode and mirror for what MSUB leaves of the share leg |
| MPTURN, MPEXCESS | pfet_01v8 | 4 and 5 × 1 / 1 µm | return mirror into bias_comp, g = 1.25 |
| RFILTER, MFILTER | res_xhigh_po_0p35, nfet_01v8 gate | l = 40, 12 × 5 / 4 µm | bias_dc, bias_comp with the ripple filtered out |
| RGATE | res_xhigh_po_0p35 | l = 80 | MSUB gate held at bias_dc at DC |
| CCOUPLE | cap_mim_m3_1 | 16 × 16 µm | vdd ripple onto the MSUB gate, c = 0.97 |

The wire loads are 2 fF on bias_comp and 1 fF on each inner net. The bias holds no MIM divider against the feet's gate capacitance and no resistor load, so the two terms of finding K11 that followed the resistor and capacitor corners are gone.

### 10.3 The regulated rail

The other route is one regulated rail for the master line and the whole path after rx. It cannot meet the figures, for the following reasons, which are estimates from recorded figures and were not simulated.

1. The rail may sit at most about 23 mV below vdd at ss, 1.71 V, the code-0 margin of the master line (finding K15). The 20 mV peak-to-peak ripple takes vdd 10 mV below its mean at the trough, so the pass device has about 13 mV left for the load current, the error amplifier's offset and the load regulation.
2. With 13 mV across it the pass device is deep in triode and passes the ripple like a resistor. The rejection must then come from loop gain at 10 MHz alone. At ss, −40 C the path moves about 2.2 ps/mV, so the rail may carry at most about 7 mV of the 20 mV against the 16 ps ripple budget, which needs a loop gain of about 3 at 10 MHz and a unity-gain frequency above 30 MHz.
3. The master line and the path after rx draw about 0.78 mA at tt (1.41 mW by block in the loop bench of commit 348067d), with the edges of strobe_buffer into 100 fF at 400 MHz on top. A pass device of a few tens of ohms at 13 mV is some hundreds of micrometres of pfet_01v8, and its gate must be driven at over 30 MHz.
4. The set point must follow the mean of vdd over 1.71 to 1.89 V within those 13 mV, so it is a filtered vdd less a fixed drop, and the error amplifier's own offset spread takes a large part of that drop.

The native-follower rail tried earlier (doc/failures.md, section 9) moved 132 mV with load. The like-device bias costs about 68 µW at tt and keeps the master line on vdd, so it is the route proposed.

### 10.4 Figures

The figures of the bias of sections 10.1 and 10.2 are given in the following table. They come from the sign-off strobe bench with schematics, estimated wire loads and the fine section from its schematic. The rows marked product were run on the product netlists of commit decae8d (`signoff sim signoff/joist.toml strobe --corner ss --schematic`, which also holds the ss, −40 C run, and `signoff sim sim/strobe_corners.toml strobe --corner C`), and the rows marked development on the development netlist of commit 11c3c4c (`signoff sim sim/like.toml strobe --corner C`), which is the same circuit apart from its device names and the diffusion squares (nrd, nrs) that the schematic adds. That difference moves the ripple term by 0.03 ps at ss, −40 C and 0.47 ps at ss_lowrc. The ripple term is the larger peak-to-peak spread of the rising and of the falling pad to dqs_out delay over one period of the settled 20 mV, 10 MHz sine, against the 16 ps ripple budget, and the slowest phase is counted from the supply trough. jitter_pp is the worse of the lock pair and the carry pair nearest it. ss_lowrc is ss devices at 1.71 V and 125 C with low resistors and capacitors, and ff_highrc is ff devices at 1.89 V and −40 C with high ones.

| Corner | Lock code | Ripple term (ps p-p) | Slowest phase (deg) | Lock pair (ps) | jitter_pp (ps) | Duty (%) | Shortest phase (%) | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 3.35 | 180 | 12.28 | 14.13 | 51.24 | 48.76 | product |
| ss | 11 | 5.29 | 225 | 19.08 | 32.15 | 51.97 | 48.02 | product |
| ff | 47 | 4.54 | 0 | 9.85 | 9.85 | 49.64 | 49.57 | product |
| ss, 1.71 V, −40 C | 10 | 7.54 | 0 | 14.67 | 41.13 | 52.09 | 47.86 | product |
| ss, 1.71 V, −40 C | 10 | 7.51 | 0 | 14.40 | 40.90 | 52.12 | 47.84 | development |
| ff, 1.71 V, 125 C | 29 | 2.41 | 0 | 11.74 | 11.74 | 50.42 | 49.55 | product |
| ss_lowrc | 11 | 4.08 | 225 | 17.37 | 30.61 | 52.01 | 47.98 | development |
| ss_lowrc | 11 | 4.55 | 225 | 17.17 | 30.67 | 51.97 | 48.03 | product |
| ff_highrc | 47 | 4.68 | 0 | 10.08 | 10.08 | 49.64 | 49.57 | product |

The ripple term is 2.41 to 7.54 ps against the 16 ps budget at every corner run, and the largest residue, at ss, 1.71 V, −40 C, fell from 12.25 ps with the first sizing to 7.54 ps. The duty is 49.64 to 52.12 % and the shortest phase at least 47.84 %. jitter_pp is met across the lock pair at every corner. Across the carry pair 15/16 it is 41.13 ps at ss, −40 C, which is the fine weight's carry step of finding K6 and not a ripple term, since the lock pair gives 14.67 ps there. The 250 MHz run of the same product configuration at ss gave lock code 48 and 16.66 ps across the lock pair.

The bias alone was run under the same sine with the stage's feet as its load (`signoff sim sim/like.toml bias_gain --corner C`). The gain of bias_comp against the vdd ripple is −2.02 to −2.09 at the seven corners (tt, ss, ff, ss, 1.71 V, −40 C, ff, 1.71 V, 125 C, ss_lowrc and ff_highrc), with a lead of −6.3 to +3.0 degrees over the inverted vdd ripple. The bias draws 51.0 µW at ss and ss_lowrc, 68.1 µW at ss, −40 C, 85.1 µW at tt and 142.1 µW at ff and ff_highrc. bias_comp is 0.780 to 0.892 V and MNREF's drain 0.388 to 0.640 V. After a 1 µs supply ramp at ss, 1.71 V, −40 C (`signoff sim sim/like.toml comp_bias --corner ss_cold`) bias_comp reaches 99 % of its level 1.25 µs after the start of the ramp, then overshoots by 85.5 mV (the deck takes the last rise through 99 % and does not measure the return within 1 % after the overshoot), and the operating point found with no nodeset equals the settled level (0.879 V).

The first sizing of this bias (commit c560eb3), with MSUB on bias_comp itself and MREF, MSUB and the feet of unequal widths, gave the figures below, from `signoff sim sim/like.toml strobe --corner C` and `signoff sim sim/like.toml bias_gain --corner C`. The bias gain (bias_comp ripple per vdd ripple) and its lead over the inverted vdd ripple come from the bias alone into the stage's feet under the same sine.

| Corner | Lock code | Ripple term (ps p-p) | Slowest phase (deg) | Lock pair (ps) | jitter_pp (ps) | Duty (%) | Shortest phase (%) | bias_comp per vdd | Lead (deg) | Bias power (µW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 5.05 | 0 | 13.45 | 13.72 | 51.09 | 48.89 | −1.91 | 4.9 | 67.8 |
| ss | 11 | 3.20 | 0 | 11.96 | 29.82 | 51.80 | 48.19 | −2.01 | 2.8 | 38.8 |
| ff | 47 | 8.30 | 0 | 13.75 | 13.75 | 49.58 | 49.52 | −1.83 | 6.8 | 118.9 |
| ss, 1.71 V, −40 C | 10 | 12.25 | 0 | 19.58 | 37.12 | 51.92 | 48.03 | −2.04 | 5.5 | 53.1 |
| ff, 1.71 V, 125 C | 29 | 2.76 | 0 | 11.29 | 11.29 | 50.29 | 49.67 | −1.82 | 5.4 | 50.6 |
| ss_lowrc | 11 | 3.52 | 0 | 12.09 | 29.48 | 51.79 | 48.20 | −1.97 | 4.8 | 38.8 |
| ff_highrc | 47 | 8.85 | 0 | 13.72 | 13.72 | 49.58 | 49.51 | −1.85 | 4.7 | 118.9 |

With the first sizing the ripple term was within 16 ps at every corner and both crossings, and it no longer followed the resistor corner (3.52 ps at ss_lowrc against 3.20 ps at ss, 8.85 ps at ff_highrc against 8.30 ps at ff). The largest residue was at ss, 1.71 V, −40 C, where the path was under-compensated. Across the carry pair 15/16 jitter_pp was 37.12 ps at ss, −40 C, which is the fine weight's carry step of finding K6 and not a ripple term, since the lock pair gives 19.58 ps there.

For the first sizing the deck comp_bias (`signoff sim sim/like.toml comp_bias --corner C`), which ramps vdd from 0 V in 1 µs into the bias alone, gave the following. bias_comp reaches 99 % of its final level 1.04 to 1.12 µs after the start of the ramp at the seven corners, against 6.3 to 10.6 µs for the bias of section 5, because bias_comp is a diode node and no coupling capacitor must charge through a resistor to set it. It overshoots by 104 to 150 mV at the end of the ramp. The operating point was found with no nodeset at every corner and equals the settled end of the ramp, with bias_comp at 0.758 to 0.889 V and MNREF's drain at 0.388 to 0.640 V.

The static steps of the first sizing were run at tt, ss, ss, 1.71 V, −40 C and both crossings, and the mismatch spread at ss, 1.71 V, −40 C. They are given in the next table. The deck comp steps every rail by ±10 mV and takes the edges 7 to 13 ns later, and the deck stage_mismatch drives the stage from an inverter into strobe_buffer for 30 fixed-seed samples.

| Figure | Result | Run |
|---|---|---|
| path with the stage at code 10, rising / falling (ps/mV) | −0.35 / −0.14, against 0.8 in magnitude | `signoff sim sim/like.toml comp --corner ss_cold --at code=10` |
| bias_comp for +20 mV of vdd (mV) | −39.6 | the same run |
| duty at 400 MHz, shortest phase (%, ps) | 49.82, 1245.4 | the same run |
| stage and bias power at 400 MHz (µW) | 84.2 | the same run |
| path with the stage at tt, code 27, rising / falling (ps/mV) | −0.15 / −0.14, bias_comp −36.6 mV for +20 mV, duty 50.02 %, stage and bias 103.8 µW | `signoff sim sim/like.toml comp --corner tt --at code=27` |
| path with the stage at ss, code 11, rising / falling (ps/mV) | +0.20 / +0.24, bias_comp −39.0 mV for +20 mV, duty 50.29 %, stage and bias 72.6 µW | `signoff sim sim/like.toml comp --corner ss --at code=11` |
| path with the stage at ss_lowrc, code 11, rising / falling (ps/mV) | +0.12 / +0.16, bias_comp −37.5 mV for +20 mV, duty 50.29 %, stage and bias 72.6 µW (−1.07 / −1.00 and −19.0 mV with the bias and delay cell of section 9.1) | `signoff sim sim/like.toml comp --corner ss_lowrc --at code=11` |
| path with the stage at ff_highrc, code 47, rising / falling (ps/mV) | −0.34 / −0.33, bias_comp −35.6 mV for +20 mV, duty 49.56 %, stage and bias 157.6 µW (+1.46 / +1.28 and −47.8 mV with the bias and delay cell of section 9.1) | `signoff sim sim/like.toml comp --corner ff_highrc --at code=47` |
| bias_comp for +20 mV over 30 samples (mV) | −36.3 to −43.8 (σ 1.97) | `signoff sim sim/like.toml stage_mismatch --corner ss_cold --samples 30 -j 1` |
| duty over 30 samples (%) | 48.60 to 49.44, against 48.45 to 48.73 without the stage | the same run |
| bias_comp and MNREF drain over 30 samples (V) | 0.852 to 0.871 and 0.378 to 0.393 | the same run |

The bias of section 9 and the first sizing gave the ripple terms in the next table, for comparison. The crossing figures are those of finding K11 (sim/strobe_corners.toml, schematic). The others are the README's at commit 348067d, with the fine section extracted, and so differ from the rows above in the fine section as well.

| Corner | Ripple term, bias of section 9 (ps) | Ripple term, first sizing (ps) | Ripple term, built bias (ps) |
|---|---|---|---|
| tt | 5.47 | 5.05 | 3.35 |
| ss | 11.26 | 3.20 | 5.29 |
| ff | 10.92 | 8.30 | 4.54 |
| ss, 1.71 V, −40 C | 14.75 | 12.25 | 7.54 |
| ss_lowrc | 19.97 | 3.52 | 4.55 |
| ff_highrc | 26.65 | 8.85 | 4.68 |

### 10.5 Supply steps

The step deck comp (`signoff sim sim/like.toml large_step --corner ss_cold --at code=10 --at step=S --at stop=T`, development netlist of commit 11c3c4c, which lacks only the diffusion squares of the product netlist) steps every rail by +S and by −S at 0.2 ns and holds it. It takes the first rising and falling edge after 9.5 ns, within the coupling time constant of about 0.24 µs, so the coupled step is at its largest. The plain path is the strobe path without the stage, and an edge is counted lost when the path with the stage gives fewer rising edges than the plain path from 3 ns to the end of the run. The shifts at ss, 1.71 V, −40 C and code 10 are given in the following table, rising edge first.

| Step (mV) | Plain path (ps) | Path with the stage (ps) | bias_comp, 7 to 14 ns (mV) | Edges lost | Run to |
|---|---|---|---|---|---|
| +50 | −107.7 / −94.8 | −45.3 / −34.0 | −39.6 | 0 of 15 | 40 ns |
| +30 | −67.2 / −58.5 | −2.1 / +5.7 | −39.8 | 0 of 15 | 40 ns |
| +20 | −45.7 / −39.5 | +19.8 / +25.5 | −39.4 | 0 of 7 | 20 ns |
| −20 | +49.9 / +41.6 | +18.7 / +11.1 | +34.3 | 0 | 20 ns |
| −30 | +76.5 / +63.1 | +36.8 / +24.3 | +48.2 | 0 | 40 ns |
| −50 | +133.9 / +107.3 | +84.2 / +58.7 | +71.0 | 0 | 40 ns |

No edge is lost, and the path with the stage moves less than the plain path for every step and both edges. bias_comp falls by at most 39.8 mV at ss, 1.71 V, −40 C, where the share leg is used up, so a step above about +20 mV is clipped and the path is under-compensated there. At +20 mV the response is still V-shaped (+19.8 ps rising for +20 mV against +18.7 ps for −20 mV), because the stage's delay follows the inverse of the foot current.

### 10.6 Review findings

An independent review of the first sizing (commit c560eb3) worked supply steps, mirror ratios and the deck at ss, 1.71 V, −40 C and raised four findings. They are listed with their fixes in the following table.

| Finding | Case | Fix |
|---|---|---|
| F1, critical | A fast +50 mV step starved the stage and the strobe was lost. bias_comp averaged 0.578 V over 7 to 14 ns against 0.862 V, and dqs_out had no edge from 9.85 to 40 ns. MREF carried 8.1 of the 26.6 µA mirror current, and MSUB's gate followed vdd through CCOUPLE for about 0.24 µs, so a rise of about 40 mV let MSUB take nearly all of it | MSUB draws on its own share leg, and what it leaves is mirrored back into bias_comp (MEXCESS, MEXMIRROR, MPTURN, MPEXCESS). MREF keeps its own leg of about 60 % of its current, so bias_comp falls by at most 39.8 mV and no edge is lost at ±20, ±30 or ±50 mV (section 10.5) |
| F2, major | Steps of 20 to 30 mV were over-compensated and the response was V-shaped, +121.5 ps for +30 mV with the stage at +165 ps | The same floor. For +30 mV the path now moves −2.1 ps against −67.2 ps without the stage. The V shape remains at ±20 mV (+19.8 and +18.7 ps), since the stage's delay follows the inverse of the foot current, and no trim of k removes it |
| F3, minor | MREF (1 µm), MSUB (2 µm) and the feet (7.8 and 9 µm) differed in width, so k followed the device corner (2.285 at ss, −40 C against 2.131 at ff, 1.71 V, 125 C) | Every nfet_01v8 at L = 0.5 µm is a unit finger of 1 µm: MREF one, MSUB two, MEXCESS and MEXMIRROR one each, the feet 8 and 9. MSUB carries 1.98 times MREF's current at ss, −40 C, ff, 1.71 V, 125 C and ff, 1.89 V, −40 C (operating point of a development probe, not a recorded run) |
| F4, minor | The text gave a mirror of eight where the circuit gave 6.0, a share of about 3 % where c is 0.97, and MNREF as a current source where it is in triode. Under sim/like.toml the deck comp's plain path held the stage as well | Section 10.1 rewritten. The deck comp now runs sim/ripple/strobe_path_plain.spice, the path without the stage, as its plain path, so the earlier static-step rows of section 10.4 that quote a plain figure are not an uncompensated reference |

### 10.7 Design notes

Three sizings were run on the strobe bench before the one above, and each is a row of doc/failures.md, section 9. A mirror of four times the reference starved the feet at ss and gave 70.77 ps at ss_lowrc. With k = 2 and a 6 × 6 µm MIM divider on the MSUB gate the gain was 1.60 to 1.78, and the path was under-compensated at every corner (15.61 ps at ss, −40 C). With the divider left out and k = 2.2 it was over-compensated at ss, where jitter_pp rose to 38.69 ps. The sizing with the divider (commit aa98afd) was also run at tt, ss, ff, ff, 1.71 V, 125 C, ss_lowrc and ff_highrc, with jitter_pp of 16.61, 26.99, 15.81, 14.01, 27.01 and 15.30 ps and ripple terms of 6.96, 5.05, 9.54, 3.72, 5.17 and 9.84 ps.

### 10.8 Open points

The bias is built into the product (xschem/comp_bias.sch, with the feet of xschem/comp_stage.sch as unit fingers). The following points are open.

| Item | Case | State |
|---|---|---|
| 1 | The large steps were run at ss, 1.71 V, −40 C only. The static steps at ±10 mV, the sine deck comp_sine, the burst deck comp_burst and the mismatch deck stage_mismatch have not been run on the mended bias. | one corner run |
| 2 | The reference current follows the device corner and vdd, and the bias draws 51.0 to 142.1 µW over the seven corners (deck bias_gain), against 38.8 to 118.9 µW for the first sizing. The loop bench and its power row have not been run with the mended bias. | not run |
| 3 | The response to a step is V-shaped at ss, 1.71 V, −40 C (+19.8 ps for +20 mV, +18.7 ps for −20 mV on the rising edge), because the stage's delay follows the inverse of the foot current. It is part of the ripple term there. | measured |
| 4 | Steps above about +20 mV are clipped by the floor and are then under-compensated (−45.3 ps for +50 mV against −107.7 ps without the stage). | measured |
| 5 | MREF, MSUB and the return mirror set the gain by finger counts, so they must be drawn as common-centroid groups. The strobe bench has not been run with mismatch. | not run |
| 6 | The carry pair 15/16 at ss, −40 C (41.13 ps) is the fine weight's carry step (finding K6) and is not met by any ripple compensation. | open |
| 7 | Changes of vdd slower than about 1 MHz are not compensated, as with the bias of section 9, and ground bounce enters through bias_comp, which is referred to vss. | not run |
