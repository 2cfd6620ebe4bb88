# Strobe path delay and jitter budget

## 1. Design

The strobe path carries the DQS read strobe from the pad to dqs_out. It is one subcircuit, strobe_path in spice/strobe_path.spice, which joist_analog places and the strobe bench instantiates as it is. The receiver rx compares the pad with vref and runs on vdd. Every later block runs on vdd_path, so a local regulated rail can feed them without touching rx.

The blocks are listed in signal order in the table below.

| Block | Function | Supply |
|---|---|---|
| rx | self-biased CMOS receiver against vref, then an inverter | vdd |
| dcc_pulse | one rising pulse for each strobe edge, ending in a cell output stage that drives the slave | vdd_path |
| slave (dcdl_cell) | T/4 delay on slave_code, loaded by a cell input and dcc_toggle | vdd_path |
| dcc_toggle | static master-slave toggle, reset while dqs_gate is low | vdd_path |
| comp_stage | two inverters with starved NMOS feet on bias_comp, so its delay rises with the supply | vdd_path |
| strobe_buffer | two-stage driver into 100 fF | vdd_path |

comp_bias makes bias_comp from a diode reference, a filter and an AC-coupled common-source amplifier that adds the vdd ripple, inverted and scaled, to the filtered level. Each strobe edge passes exactly one starved pull-down of comp_stage, so the duty cycle is kept. The stage's design and review are in doc/ripple_proposal.md and doc/design_review.rst, section 9.

dcc_pulse starts each pulse from a rising input. The rising strobe edge drives its trigger device straight from rx, and the falling edge drives it through one inverter (in_b). Each edge also starts its own chain of three long-channel inverters (L = 0.27 µm) that ends the pulse, so the pulses of both edges have the same width. The inverter in_b makes the falling edge one stage later, and the trip point of the rx output inverter is set so that rx makes the rising edge later by about as much. The output stage of dcc_pulse is the 2.6/1 µm inverter of a cell's fine section, so the slave is driven as a master cell is, and no separate slave driver is placed.

## 2. Delay and supply sensitivity

The figures of this section are those of the path before comp_stage was placed, and show what the stage must cancel. The path with the stage moves −0.06/−0.09 ps/mV at tt, −0.56/−0.51 ps/mV at ss and +0.26/+0.18 ps/mV at ff (review2 crossing deck on the built leaves, commit ce0a484, doc/design_review.rst, section 9).

Each block's delay was taken in place with a continuous SSTL_18 strobe at 400 MHz and the slave on the code whose lone edge is nearest below T/4. Sensitivity is the change of delay from vdd − 10 mV to vdd + 10 mV over 20 mV, with vdd and vdd_path moved together. A negative value means a higher supply makes the block faster. The figures come from the development deck sim/strobe/budget.sp on schematics with estimated wire loads, run as `signoff sim sim/strobe_path.toml budget --corner ss` and `--corner tt`.

The table gives rising and falling strobe edges as rise/fall.

| Block | Delay at ss (ps) | ps/mV at ss | Delay at tt (ps) | ps/mV at tt |
|---|---|---|---|---|
| rx | 207.0 / 170.1 | −0.26 / −0.16 | 168.4 / 133.0 | −0.20 / −0.12 |
| dcc_pulse | 157.1 / 175.7 | −0.15 / −0.22 | 120.0 / 140.3 | −0.11 / −0.17 |
| slave | 606.5 / 605.3 | −0.65 / −0.64 | 613.1 / 612.7 | −0.62 / −0.62 |
| dcc_toggle | 259.6 / 287.8 | −0.22 / −0.20 | 198.5 / 217.1 | −0.16 / −0.14 |
| strobe_buffer | 170.9 / 161.6 | −0.16 / −0.12 | 137.0 / 127.5 | −0.13 / −0.09 |
| pad to dqs_out | 1401.1 / 1400.5 | −1.44 / −1.34 | 1236.9 / 1230.6 | −1.22 / −1.14 |
| pulse width at slave input | 554.8 / 532.5 | | 434.6 / 411.4 | |

The slave was on code 9 at ss and 27 at tt (run of commit a6408fc, with dcc_toggle and strobe_buffer narrowed for power). The path outside the slave is 795 ps for either edge at ss against the plan's 300 ps, and the whole path moves 1.44 ps/mV (rising) and 1.34 ps/mV (falling) at ss against 0.8 ps/mV. Before the toggle and buffer were narrowed these were 733/729 ps and 1.31/1.19 ps/mV. Of the sensitivity, rx contributes 0.26 ps/mV, which stays on vdd when vdd_path is regulated. With a continuous strobe at 400 MHz, rx draws 0.24 mW and the rest of the path 0.95 mW at ss.

## 3. Jitter budget at ss

The jitter row allows 35 ps peak to peak at 400 MHz with 20 mV peak-to-peak ripple at 10 MHz. The budget at ss is split as in the table below. Each figure is printed by the strobe bench with no row (`signoff sim signoff/joist.toml strobe --corner ss --at period=2.5e-9`, commit f279ffc, schematic). The ripple term is the larger peak-to-peak spread of the rising and of the falling delays from pad to dqs_out, sampled on the lock code every 45 degrees over one settled ripple period. The code step is the slave's lone edge at N + 1 less that at N, and the burst history is the slave's lone edge less its edge in a burst, on a clean supply.

| Source | Budget | ss | ss, 1.71 V, −40 C |
|---|---|---|---|
| ripple, on the settled sine | ≤ 16 ps | 10.44 ps | 14.75 ps |
| slowest phase, after the supply trough | | 0 degrees | 180 degrees |
| one slave code step across the lock pair | ≤ 12 ps | 10.05 ps (6 to 7) | 10.07 ps (6 to 7) |
| burst history, lone edge against an edge in a burst | ≤ 5 ps | −1.06 ps | −0.90 ps |
| peak to peak across the lock pair, measured | | 22.23 ps | 32.02 ps |
| peak to peak across the carry pair, measured | | 23.34 ps (15 to 16) | 41.38 ps (15 to 16) |
| jitter_pp, the worse pair | ≤ 35 ps | 23.34 ps | 41.38 ps |

The lock pair's measured jitter is at least the sum of the ripple term and the code step at both points. At ss, −40 C the stage over-compensates, so the slowest phase is the supply peak, and the carry pair misses the row. The fine span in place is about 0.88 of a coarse unit there, so the slave steps 20.2 ps from code 15 to 16, two fine steps, and the SSTL_15 run adds its rx skew. Up to commit 138f874 the bench took the ripple term from a step of the rails held inside the stage's coupling time and met the bursts at the supply's peak and trough. It saw the stage's static gain but not its phase, and gave 0.90 ps of ripple term and 12.54 ps across the lock pair at ss, −40 C. The earlier path, without comp_stage and with the delay cell that kept burst history, gave 52.0 ps at ss and 70.9 ps at ss, −40 C (development runs of commit de88812), with ripple terms of 29.5 and 46.5 ps and burst history of 10.1 and 13.3 ps.

Up to commit 9fc5988 the bench stepped the slave across the coarse carry nearest the code whose lone edge is nearest below T/4 (15 to 16 at ss, 31 to 32 at tt, 47 to 48 at ff). The slave never holds those codes at 400 MHz. Each code of that pair also met one supply extreme only, which at tt and ss was the milder order, and the ripple peaked between bursts. Its 22.76 ps at ss therefore measured neither the code step that the loop makes nor the worst meeting of code and supply. The bench now steps the slave across the lock pair and across the nearest carry, in BL8 bursts half a ripple period apart with a ripple peak in the middle of the first, so that the longer code of each pair meets the lowest supply. SSTL_18 takes the carry pair in both orders, since the worse order changes between corners, and jitter_pp is the worse pair.

## 4. Duty path

The output duty follows the input's, so the skew between the rising and the falling strobe edge through rx and dcc_pulse adds directly to the duty error. It is measured from the pad crossing vref to the pulse at the slave input, with the slave on code 15, by the development deck sim/strobe/front.sp (`signoff sim sim/strobe_path.toml front --corner CORNER`). A positive skew means the rising edge is later.

The table gives the skew of rx and dcc_pulse together and the pulse widths at the slave input and output for the rising and falling strobe edge.

| Corner | Skew SSTL_18 (ps) | Skew SSTL_15 (ps) | Width at slave input (ps) | Width at slave output (ps) |
|---|---|---|---|---|
| tt | +14.6 | −11.3 | 435 / 411 | 480 / 457 |
| ss | +18.1 | −18.2 | 555 / 532 | 616 / 598 |
| ff | +12.4 | −2.5 | 348 / 325 | 391 / 367 |

The skew aim is 10 ps at every corner and standard, and it is met only at ff with SSTL_15. The bias point of the receiver moves by about 170 mV between the two standards at ss, while the trip point of its output inverter stays, and that difference sets the spread. The trip point is therefore set between the two standards. Pulses of both edges pass the slave at code 255 at 250 MHz, with 577 and 615 ps at its output at ss and −40 C and 360 and 335 ps at ff.

## 5. Strobe bench

The sign-off bench benches/strobe.sp drives strobe_path from a 50 Ω source with 0.6 ns edges, first at SSTL_18 (0.4 to 1.4 V, vref 0.9 V) and then at SSTL_15 (0.35 to 1.15 V, vref 0.75 V). A 20 mV peak-to-peak 10 MHz ripple is added to both rails of the path and runs for 1.2 µs before the first measurement, over seven time constants of the slower coupling section of comp_bias, so the feed-forward is judged in its steady state. Sixteen pad edges over one ripple period then find the slowest phase of the path on the lock code, and the bursts are placed on it. BL8 bursts half a ripple period (50 ns) apart are gated by dqs_gate, whose fall moves across the postamble, and the slowest phase falls at the third rising edge of the first burst, so alternate bursts meet the slowest and the fastest phase. The slave code steps in the idle phase between bursts. The first two bursts carry the lock pair (the largest code whose lone edge is at most T/4, and the next). The first burst starts from a rested cell, whose first edge is the slowest, so it takes the longer code by its lone edge, at the trough. The last two carry the coarse carry nearest it (16k + 15 to 16k + 16), which the SSTL_18 run takes in both orders and the SSTL_15 run in the order that SSTL_18 found worse. Jitter of a pair is the larger peak-to-peak spread of the rising and of the falling output edges against the source's own edges, and jitter_pp is the worse pair. Duty and shortest phase are taken over all output cycles, and each row takes the worse standard. A lost or extra output edge sets the row figures to fail. At 250 MHz only the duty row is judged, so that run takes the lock pair in two bursts. At 400 MHz four further runs drop dqs_gate at the last falling strobe edge and at the end of the postamble, with 200 ps pad edges and vref 30 mV below and above the centre, on a clean supply, and print their wrong edges with no row.

At 400 MHz the bench also prints the output duty error against the input for 45 % and 55 % input duty, for 200 ps input edges and for vref 30 mV above the centre of the pad swing, on a clean supply.

The figures of the bench are given in the next table, from `signoff sim signoff/joist.toml strobe --corner C` at commit 348067d, with the slave's fine section extracted from its layout and the rest of the path from schematics with estimated wire loads. Every strobe row is met at every corner except jitter_pp_cold. With the schematic fine section (commit f279ffc) jitter_pp was 16.27, 23.34 and 25.57 ps at tt, ss and ff and 41.38 ps at ss, 1.71 V, −40 C. The drawn section's fine span is lower against the coarse unit at ss than at tt, which raises the carry pair at ss (doc/failures.md, section 11).

| Figure | tt | ss | ff | ss, 1.71 V, −40 C |
|---|---|---|---|---|
| duty_pct at 400 MHz, worse standard | 51.05 % | 51.78 % | 49.49 % | 51.80 % |
| duty_pct at 250 MHz (SSTL_18 / SSTL_15) | 50.06 / 50.75 % | 50.21 / 51.08 % | 49.74 / 50.05 % | |
| min_phase_pct at 400 MHz | 48.93 % | 48.20 % | 49.38 % | 48.06 % |
| lock code, carry code at 400 MHz | 24, 31 | 7, 15 | 44, 47 | 6, 15 |
| slowest phase after the supply trough | 45 degrees | 0 degrees | 135 degrees | 180 degrees |
| jitter across the lock pair, across the carry pair | 14.42 / 12.19 ps | 22.90 / 30.25 ps | 22.26 / 21.01 ps | 30.88 / 48.86 ps |
| jitter_pp_ps | 14.42 ps | 30.25 ps | 22.26 ps | 48.86 ps |
| ripple term, code step, burst history at the lock code | 5.47 / 8.27 / −1.70 ps | 11.26 / 11.44 / −0.61 ps | 10.92 / 6.76 / −2.65 ps | 14.75 / 10.19 / −0.34 ps |
| lost or extra output edges, gate sweep and gate window cases | 0 | 0 | 0 | 0 |

## 6. Crossings

The development deck front was also run once at the two crossings of the supply and temperature ranges, with the slave on code 15 at 400 MHz. The path passed every strobe edge at both. The table gives the skew of rx and dcc_pulse and the pulse widths as in section 4.

| Crossing | Command | Skew SSTL_18 (ps) | Skew SSTL_15 (ps) | Width at slave input (ps) |
|---|---|---|---|---|
| ss, 1.71 V, −40 C | `signoff sim sim/strobe_path.toml front --corner ss --at temp=-40` | +17.9 | −33.0 | 587 / 558 |
| ff, 1.71 V, 125 C | `signoff sim sim/strobe_path.toml front --corner ff --at vdd=1.71 --at temp=125` | +15.6 | +8.2 | 393 / 371 |

comp_bias holds kit resistors and MIM capacitors, and its feed-forward gain follows the resistor. The strobe bench gives jitter_pp 41.65 ps at ss_lowrc and 37.27 ps at ff_highrc (`signoff sim sim/strobe_corners.toml strobe --corner C`, commit ce0a484 with the earlier delay cell and the bench that met the supply extremes only, schematic), which is open in signoff/pending as ripple_resistor_corner.
