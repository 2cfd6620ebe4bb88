# Supply ripple in the strobe path

## 1. Design

The ripple term of the jitter row is cut by supply-compensated delay cells, and no regulated rail is placed. In every pull-down stack of the five DCDL cells the foot device is widened and its gate moved to a filtered bias (bias_n), so the stack current no longer follows vdd. The slave cell alone then takes its foot bias from a small amplifier that adds the vdd ripple, inverted and scaled, to that bias (bias_slave). A higher vdd so lowers the slave's foot current, and the slave slows by about as much as the rest of the path (rx, dcc_pulse, dcc_toggle, strobe_buffer) speeds up. At DC bias_slave equals bias_n through a resistor that carries no current, so slave and master cells keep the same delay at every code (section 9, item 3 gives the exception), and the loop still takes out every slow change of vdd.

The first figures are from schematics with estimated wire loads, on copies of the project's netlists, and are listed in the next table. The ripple term is the sensitivity times 20 mV, as in the budget. Section 5 gives each run.

| Figure | Present design | Proposal | Budget |
|---|---|---|---|
| whole path at ss, rising / falling strobe edge (ps/mV) | −1.44 / −1.33 | −0.48 / −0.38 | 0.8 in magnitude |
| whole path at ss, −40 C, rising / falling (ps/mV) | −2.27 / −1.92 | −0.39 / −0.06 | 0.8 in magnitude |
| whole path at tt, rising / falling (ps/mV) | −1.22 / −1.14 | +0.17 / +0.23 | |
| whole path at ff, rising / falling (ps/mV) | −0.94 / −0.86 | −0.20 / −0.24 | |
| ripple term at ss (ps) | 28.9 | 9.6 | 16 |
| ripple term at ss, −40 C (ps) | 45.5 | 7.8 | 16 |

## 2. Where the path moves with the supply

The slave cell at the lock code runs through four bypass multiplexer stages of the coarse section, the fine section's driver and its output inverter. The next table splits its delay and sensitivity by stage at ss (code 9) and at ss, −40 C (code 12). Each node is timed at half the nominal supply, so a stage that ends on a falling edge shows a small share and the stage after it a large one. Only the sum of such a pair has a meaning.

| Stage | Edge at its output | Delay at ss (ps) | ps/mV at ss | Delay at ss, −40 C (ps) | ps/mV at ss, −40 C |
|---|---|---|---|---|---|
| multiplexer 3 | falling | 72.7 | −0.007 | 59.9 | −0.022 |
| multiplexer 2 | rising | 72.2 | −0.123 | 80.4 | −0.162 |
| multiplexer 1 | falling | 85.8 | −0.016 | 65.5 | −0.022 |
| multiplexer 0 | rising | 86.3 | −0.147 | 96.3 | −0.189 |
| fine node | falling | 164.6 | −0.043 | 128.5 | −0.039 |
| cell output | rising | 123.6 | −0.311 | 176.4 | −0.443 |
| whole cell | | 605.1 | −0.647 | 606.9 | −0.876 |

The largest share is the fine section's output inverter, driven by the slowly falling fine node, with 0.31 ps/mV at ss and 0.44 ps/mV at −40 C. The rising edges, driven by PMOS devices whose source is vdd, carry nearly all the rest.

The path outside the slave moves as much again. The next table gives each block at ss, −40 C from the strobe path's budget deck (`signoff sim sim/strobe_path.toml budget --corner ss_cold`, slave on code 12), beside the figures at ss of the strobe path budget, section 2.

| Block | ps/mV at ss, rising / falling | ps/mV at ss, −40 C, rising / falling |
|---|---|---|
| rx | −0.26 / −0.16 | −0.64 / −0.34 |
| dcc_pulse | −0.15 / −0.22 | −0.23 / −0.28 |
| slave | −0.65 / −0.64 | −0.88 / −0.86 |
| dcc_toggle | −0.22 / −0.20 | −0.28 / −0.28 |
| strobe_buffer | −0.16 / −0.12 | −0.25 / −0.16 |
| pad to dqs_out | −1.44 / −1.34 | −2.27 / −1.92 |

At ss, −40 C rx alone moves 0.64 ps/mV, 80 % of the budget of the whole path.

## 3. Compensation that was tried

Five ways to lower the sensitivity were run on the slave cell, each against the unchanged cell in the same run, with the development deck stages (the feed-forward with the deck forward). They are listed in the following table in the order they were tried.

| Change | Slave delay at ss, code 9 (ps) | Slave ps/mV at ss | Result |
|---|---|---|---|
| none (present cell) | 605.1 | −0.647 | |
| all fine loads on, code 15 | 664.2 | −0.739 | the nfet_01v8 loads do not compensate |
| enable and stack gates on RC-filtered levels (quiet_high, quiet_low) | 597.7 | −0.603 | 7 % less, kept |
| NMOS feet on the filtered bias bias_n | 614.8 | −0.486 | 25 % less, kept |
| feet as above and PMOS heads on a bias that follows vdd | 863.1 | −0.422 | 250 ps slower for 13 % more, dropped |
| feet as above, slave feet on bias_slave (feed-forward) | 612.8 | +0.259 | sign reversed, kept |

The MOS-capacitor loads of the fine section do not reduce the ripple term. The timed edge at the fine node falls from vdd, and over that swing every switched nfet_01v8 load stays in inversion, so it acts as a fixed capacitor. With all fifteen loads on, the slave moves 0.74 ps/mV against 0.65 ps/mV at code 9. The halved ripple term at code 15 in the review of the strobe path as signed off (finding J1) was taken from the strobe bench's split of jitter into its sources, and the split does not hold for the cell alone.

Starving the pull-down stacks leaves the shares of the rising edges as they were. PMOS heads on a bias that follows vdd (a diode-connected PMOS with 4 pF to vdd) were tried in three sizings, one of them at L = 0.5. None lowered the rising-edge shares, and all made the cell 120 to 250 ps slower, so the heads were dropped. The cause was not found. A compensation that only flattens each stage cannot reach the budget anyway. With the slave at zero, the rest of the path would still move 0.80 ps/mV at ss and more at −40 C. The slave must instead move the other way, which the feed-forward bias does.

## 4. Circuit

### 4.1 Starved cells

The cells keep their present schematic and sizes except for the devices in the next table. The changes apply to coarse_delay, fine_delay and cell_load, so all five DCDL cells and both load cells stay identical. The development copies in sim/ripple/quiet_cells.spice are made by sim/ripple/make_quiet.py from the leaf netlists that `make netlists` builds, and must be made again when a leaf changes.

| Device | Present | Proposal |
|---|---|---|
| foot of each multiplexer stack (m0bne to m3bne, m0dne to m3dne) | W = 8 µm, gate on the code bit or its inverse | W = 12 µm, gate on a code copy whose high level is bias_n |
| foot of each coarse NAND stage (g*s*nb) | W = 2.2 µm, gate on vdd or on the code bit | W = 8 µm, gate on bias_n or on the code copy at bias_n |
| fine driver (drvna, drvnb) | 2.2 / 2.2 µm, foot gate on vdd | 4.4 / 12 µm, foot gate on bias_n |
| code bit inverters | on vdd | on quiet_high and quiet_low, plus two inverters a bit on bias_n for the feet |
| transmission gates and PMOS enables | code bit or inverse | the copies on quiet_high and quiet_low |
| discharge devices of the fine loads | inverse code bit | the copy at bias_n |

Each code bit gains three inverters (six devices), so a cell gains 48 devices. The fine section is the drawn block, so its layout and extraction must be redone.

### 4.2 Bias blocks

One quiet_bias block serves the master line and the slave. One slave_bias block serves the slave and its load cell. Both are in sim/ripple as SPICE subcircuits and use kit devices only. Their devices are listed in the following table.

| Block | Device | Kit device | Size | Purpose |
|---|---|---|---|---|
| quiet_bias | xref_r | res_xhigh_po_0p35 | l = 10 | reference current from vdd |
| quiet_bias | xref_n | nfet_01v8 | 0.5 / 0.15 µm, diode | sets the foot bias, 0.875 V at ss and 0.937 V at ss, −40 C |
| quiet_bias | xbias_r, xbias_c | res_xhigh_po_0p35, nfet_01v8 gate | l = 40, 48 × 5/4 µm | bias_n filter, 99 % settling in about 15 µs |
| quiet_bias | xhigh_r, xhigh_c | res_xhigh_po_0p35, nfet_01v8 gate | l = 40, 48 × 5/4 µm | quiet_high, vdd filtered |
| quiet_bias | xlow_r, xlow_c | res_xhigh_po_0p35, pfet_01v8 gate to vdd | l = 40, 48 × 5/4 µm | quiet_low, vss at DC with the vdd ripple on it |
| slave_bias | xgate_r | res_xhigh_po_0p35 | l = 40 | amplifier gate held at bias_n at DC |
| slave_bias | xcouple, xdivide | cap_mim_m3_1 | 10 × 10 and 13 × 13 µm | share of the vdd ripple on the amplifier gate, sets the gain |
| slave_bias | xamp | nfet_01v8 | 5.4 / 0.15 µm | common-source amplifier, drain at 0.41 V at ss |
| slave_bias | xload | res_xhigh_po_0p35 | four legs of l = 4 in parallel | amplifier load to vdd |
| slave_bias | xhold | res_xhigh_po_0p35 | l = 40 | bias_slave held at bias_n at DC, no current |
| slave_bias | xinject | cap_mim_m3_1 | 12 × 12 µm | adds the drain ripple to bias_slave |

With a 20 mV step of vdd at ss, bias_slave moves −12.9 mV (gain −0.65), while bias_n and quiet_high move less than 0.3 mV within 10 ns. The gain is set by the ratio of xcouple to xdivide and must be set by design at the corners that bind (section 9, item 2).

## 5. First figures

Each figure below was made by `signoff sim sim/ripple.toml BENCH --corner C` in this worktree, on schematics with estimated wire loads (development decks, no row). Sensitivity is the change of delay for a step of vdd of ±10 mV at 0.2 ns, with rx on vdd and every later block on vdd_path stepped together, taken on edges 7 to 13 ns after the step. The filters hold their level over that time as they would under a 10 MHz ripple. The code bits stay at the clean level.

The next table gives the slave cell and the whole path (pad to dqs_out, SSTL_18 at 400 MHz) with the plain cell, the starved cell and the starved cell with the feed-forward bias. The slave sits on the plain cell's lock code at each corner.

| Figure | Corner, code | Plain | Starved | Starved with feed-forward | Runs |
|---|---|---|---|---|---|
| slave delay (ps) | ss, 9 | 606.5 | 616.4 | 612.8 | path, forward |
| slave ps/mV | ss, 9 | −0.649 | −0.492 | +0.259 | path, forward |
| path delay, rising (ps) | ss, 9 | 1401.2 | 1410.9 | 1407.2 | path, forward |
| path ps/mV, rising / falling | ss, 9 | −1.445 / −1.334 | −1.279 / −1.169 | −0.478 / −0.381 | path, forward |
| slave delay (ps) | ss, −40 C, 12 | 608.3 | 688.1 | 680.4 | path, forward |
| slave ps/mV | ss, −40 C, 12 | −0.878 | −0.773 | +0.829 | path, forward |
| path delay, rising (ps) | ss, −40 C, 12 | 1425.8 | 1510.7 | 1502.7 | path, forward |
| path ps/mV, rising / falling | ss, −40 C, 12 | −2.273 / −1.923 | −2.096 / −1.742 | −0.391 / −0.064 | path, forward |
| slave delay (ps) | tt, 27 | 613.1 | | 716.7 | forward |
| slave ps/mV | tt, 27 | −0.623 | | +0.673 | forward |
| path ps/mV, rising / falling | tt, 27 | −1.220 / −1.137 | | +0.166 / +0.234 | forward |
| slave delay (ps) | ff, 49 | 622.0 | | 733.1 | forward |
| slave ps/mV | ff, 49 | −0.510 | | +0.219 | forward |
| path ps/mV, rising / falling | ff, 49 | −0.941 / −0.863 | | −0.195 / −0.237 | forward |

The feed-forward gain is set by the amplifier's transconductance against xload, so it changes with corner. bias_slave moved −11.1, −12.9, −15.3 and −7.2 mV for a 20 mV step of vdd at tt, ss, ss, −40 C and ff. The gain rises at ss, −40 C, where the path needs most. The amplifier drain sat at 0.49, 0.41, 0.32 and 0.44 V at the same corners, close to the edge of saturation at ss, −40 C. At tt and ff the slave's lock code reaches the coarse NAND stages, whose feet are starved as well, so the starved slave is 104 ps slower at tt on code 27 and 111 ps slower at ff on code 49, and its own lock code is lower there.

The columns plain and starved of the runs path and line were made with the coarse NAND feet at 3 µm and a single 1 µm leg for xload, before the last change. The NAND stages do not switch at codes below 16 and xload is not in those decks, so those figures stand. The forward runs were repeated with the final circuit.

The runs that made these figures are listed in the next table. Each took one core.

| Run | Command | Time |
|---|---|---|
| stages at ss | `signoff sim sim/ripple.toml stages --corner ss` | about 3.5 min |
| stages at ss, −40 C | `signoff sim sim/ripple.toml stages --corner ss_cold --at code=12` | 2.1 min |
| path at ss | `signoff sim sim/ripple.toml path --corner ss` | 2.7 min |
| forward at ss | `signoff sim sim/ripple.toml forward --corner ss` | 3.0 min |
| forward at tt | `signoff sim sim/ripple.toml forward --corner tt --at code=27 --at code_other=27` | 3.2 min |
| forward at ff | `signoff sim sim/ripple.toml forward --corner ff --at code=49 --at code_other=49` | 3.3 min |
| stages at ss, code 15 | `signoff sim sim/ripple.toml stages --corner ss --at code=15` | 3.3 min |
| path at ss, −40 C | `signoff sim sim/ripple.toml path --corner ss_cold --at code=12 --at code_other=12` | 2.8 min |
| forward at ss, −40 C | `signoff sim sim/ripple.toml forward --corner ss_cold --at code=12 --at code_other=12` | 3.1 min |
| budget at ss, −40 C | `signoff sim sim/strobe_path.toml budget --corner ss_cold` | 1.5 min |
| line at ss | `signoff sim sim/ripple.toml line --corner ss` | 4.8 min |
| line at ss, −40 C | `signoff sim sim/ripple.toml line --corner ss_cold --at lock=12` | 4.8 min |
| bias at tt, ss, ff, ss, −40 C, ff, 1.71 V, 125 C | `signoff sim sim/ripple.toml bias --corner C` | 2 s each |

Two rows of the table in section 3 (quiet gates alone, PMOS heads) came from earlier states of the stages deck that are not kept.

## 6. Line and cost

The master line keeps the quiet bias_n on all four cells, so it becomes flatter but does not change sign. Its span and its response to a fast 50 mV droop of vdd (a step held by the filters, finding J11) are given in the next table from the development deck line. The line is driven by a cell at code 0 and loaded by the detector latch, as in the line bench, and the droop is taken at the lock code. Codes are counted in the mean fine step from code 0 to the lock code.

| Figure | Corner | Plain | Starved | Limit |
|---|---|---|---|---|
| line at code 0 (ns) | ss | 2.062 | 2.126 | at most 2.25 (master_span_short) |
| line at code 9 (ns) | ss | 2.478 | 2.488 | |
| shift for a 50 mV droop at code 9 (ps) | ss | +145.2 | +108.5 | |
| the same in codes | ss | 3.1 | 2.7 | lock is dropped beyond 3 |
| line at code 0 (ns) | ss, −40 C | 1.944 | 2.121 | below 2.5 for lock at 400 MHz |
| line at code 12 (ns) | ss, −40 C | 2.488 | 2.797 | |
| shift for a 50 mV droop at code 12 (ps) | ss, −40 C | +195.8 | +152.7 | |
| the same in codes | ss, −40 C | 4.3 | 2.7 | lock is dropped beyond 3 |

The starved feet cost 64 ps of the 188 ps of margin on master_span_short at ss. At ss, −40 C the starved line is 177 ps slower at code 0 and still 379 ps short of the 2.5 ns period, and its lock code falls to about 7 (estimated from the mean fine step). The line's own sensitivity falls by a quarter at ss and a third at −40 C only, so finding J11 is not closed by this change, although the shift at −40 C comes back inside the lock window. A second slave_bias with about half the gain on the master's feet would flatten the line as well, and has not been run. The span at code 255 (master_span_long, binding at ff) was not run.

The cost in power and area is given in the following table. The power of the bias blocks is from the bias deck. The area is estimated from the device sizes and has not been drawn.

| Item | Figure | Source |
|---|---|---|
| quiet_bias and slave_bias current (µA) | 192 at tt, 165 at ss, 174 at ss, −40 C, 249 at ff, 188 at ff, 1.71 V, 125 C | bias deck |
| quiet_bias and slave_bias power (µW) | 345 at tt, 471 at ff | bias deck |
| quiet_bias area | about 3,100 µm², mostly the three 960 µm² gate filters | estimate |
| slave_bias area | about 450 µm², the MIM capacitors can sit over the devices | estimate |
| each DCDL cell | 48 code inverter devices more and wider feet, about 15 % more device area | estimate |
| switching power of the cells with the wider feet | not measured | |
| fine section | its layout must be redrawn | |

## 7. Regulated rail

A local regulated rail for the master line and the path after rx was the other choice. It is not proposed, for the reasons below, each of which follows from a figure measured here.

First, rx stays on vdd in that scheme, and at ss, −40 C rx alone moves 0.64 ps/mV (section 2). Everything on the rail, which moves 1.63 ps/mV at ss, −40 C on vdd, must then be brought below 0.16 ps/mV, so the rail must reject 10 MHz by a factor of about 10 (20 dB) at that corner. Second, the master line sets how far the rail may sit below vdd. With its cells at 1.64 V the plain line at code 0 takes 2.214 ns at ss against 2.25 ns (`signoff sim sim/ripple.toml line --corner ss --at vdd=1.64`, 5.2 min), so the rail may sit no more than about 75 mV below a vdd of 1.71 V, and the ripple trough takes 10 mV of that. Third, a pass device with so little headroom works in its linear region and gives no rejection of its own, so the 20 dB must come from a loop with gain at 10 MHz, driving a pass gate of several hundred femtofarads, at ss and −40 C. The failing cases P2 to P9 of the review of the first rail (load steps, start-up, relock, level shifting, area) would all still have to be answered on top. The compensation proposed here has no rail, no dropout, no level shift and no load current, and needs neither a rail-ready signal nor a ballast.

## 8. Assumptions

The proposal rests on the following assumptions, each of which a review can test.

1. A 10 MHz ripple is slow against a strobe edge, so a step of vdd held for 10 ns gives the same delay change as the ripple at the same level. The phase of the feed-forward is therefore not seen by these decks (section 9, item 1).
2. The ripple is on vdd only. Ground bounce moves bias_n, which is referred to vss, and has not been studied.
3. The code bits stay at a clean level, as in the budget deck. In the chip they come from logic on vdd, so their high level carries the ripple into the gates of the code inverters (now on the quiet levels) and no further.
4. The loop takes out every change of vdd slower than the filters (a time constant of a few microseconds), since master and slave see the same bias at DC.
5. The slave sits at the lock code of the plain cell (9 at ss, 12 at ss, −40 C, 27 at tt, 49 at ff) in every column. With the feed-forward bias it is 6 ps slower at ss, 72 ps at ss, −40 C, 104 ps at tt and 111 ps at ff, so its own lock code is lower, and the sensitivity there has not been run.

## 9. Known failing cases and open points

The following cases are known to fail or have not been run. Each must be closed before the change is built into the leaf schematics.

| Item | Case | State |
|---|---|---|
| 1 | The amplifier drain is driven through xload into xinject and the slave's feet, which puts a pole in the feed-forward path. A phase lag of 8 degrees at 10 MHz would leave 14 % of the cancelled term (1.7 ps/mV at ss, −40 C) in quadrature, about 5 ps peak to peak. The steps of these decks cannot see it, so the strobe bench must be run with a real 10 MHz ripple. | not run |
| 2 | The gain of slave_bias and the slave's sensitivity to bias_slave both change with corner, and the path's residue ranges from −0.48 to +0.23 ps/mV over tt, ss, ff and ss, −40 C. The crossing ff, 1.71 V, 125 C and the SSTL_15 source were not run. | four corners run |
| 3 | bias_slave is held at DC only through xhold. The slave's feet couple charge into it on every edge, and during a continuous strobe it sat 1.1 to 1.8 mV above bias_n over tt, ss, ff and ss, −40 C (deck forward). With the slave's 1.2 ps per mV of bias_slave at ss (from the same runs) that is about 2 ps, and it should decay over about 100 ns after a burst (estimate from xhold and the node's capacitance). This is a burst history term (finding J4). | measured in a continuous strobe only |
| 4 | The starved feet run at about 0.3 V of overdrive, so their mismatch moves the delay more than in the present cells. The slave_offset row (30 ps at 3 sigma) must be rerun with the mismatch bench. | not run |
| 5 | The fine section's LSB, the coarse step and the curve's DNL change with the starved feet. The curve bench must be rerun at every corner. | not run |
| 6 | After a 1 µs supply ramp the bias lines reach 99 % of their level within 16 µs at every corner (bias deck at tt, ss, ff, ss, −40 C and ff, 1.71 V, 125 C), and the delay of every cell follows them. rst_n must be held for that long by a counter on the bus clock (800 cycles at 50 MHz), or the first SAR result drifts. The loop has not been run through a power-up. | bias deck run, loop not run |
| 7 | The fine section is the drawn block. Its layout, LVS and extraction must be redone, and the extracted fine section placed back in all five cells. | not done |
| 8 | quiet_high and quiet_low carry only gate charge and leakage. At ss they sat at 1.692 V and 17 mV, so leakage drops 18 mV across each filter resistor. At ff and 125 C the leakage is larger and has not been measured. | ss and ss, −40 C only |
| 9 | rx still runs on vdd and is not compensated. Its share is cancelled only through the slave, so an rx that moves differently at SSTL_15 leaves a residue. | SSTL_18 only |
| 10 | The first run at tt found a false operating point with the amplifier drain at 20 V, on a single 1 µm leg of res_xhigh_po_0p35. The load is now four 4 µm legs, and the operating point must be checked at every corner and crossing without a nodeset. | fixed, crossings not run |
| 11 | The bias blocks add 345 µW at tt, which takes the plan's power estimate from 1.85 to about 2.2 mW against 3 mW. Most of it is the amplifier, whose current sets the pole of item 1. | estimate |
