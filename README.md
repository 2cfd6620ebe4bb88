# joist

joist is a quarter-cycle all-digital delay-locked loop for the DQS read strobe of a DDR2/DDR3 memory controller, built at transistor level in SKY130 (1.8 V ± 5 %, -40 to 125 C). It takes a 250 to 400 MHz reference (500 to 800 MT/s). A master delay line of four identical cells is locked to one reference period by an 8-bit successive-approximation search, which then becomes an up/down counter that steps only when two decisions agree. A fifth, matched cell on the same code delays the strobe by T/4. Both strobe edges are turned into rising pulses before that cell and merged, and a toggle after it rebuilds the square wave, so the cell's own rise and fall skew never reaches the output duty cycle. Two starved inverters after the toggle, whose feet take a bias that falls as the supply rises, slow the strobe by about as much as the rest of the path speeds up, so 10 MHz supply ripple barely moves dqs_out. The bias falls by at most about 40 mV, so a large supply step cannot starve the stage.

## 1. Block diagram

The analog blocks are transistor schematics, and the fine section of the delay cell is also drawn, so every bench simulates its extracted netlist in all five cells (section 4). The logic, in double boxes, is SystemVerilog that runs inside ngspice through d_cosim with Verilator.

```
 ref ──┬──────────────► detector ──launch──► master_line (4 × dcdl_cell) ──┐
       │                  ▲   │ decision                                   │ line_out
       │                  └───┼────────────────────────────────────────────┘
       └─► tspc_div8 ─ref8─┐  ▼
                         ╔═╧═════════════════╗  code[7:0] ──────────────► master_line
 phyupd_req ◄────────────╣ joist_ctrl        ║  slave_code[7:0] ───────┐
 phyupd_ack ────────────►║ ref/8 domain      ║                         ▼
                         ╚═╤═════════════════╝     dqs_in ─► rx ─► dcc_pulse ─► dcdl_cell ─► dcc_toggle ─► comp_stage ─► strobe_buffer ─► dqs_out
 bus_clk ─►╔══════════════╗│ freeze, relock,                 vref ─┘    ▲ dqs_gate           ▲ dqs_gate    ▲ bias_comp     (100 fF)
           ║ joist_regs   ╠┘ override, readback                                 (slave)
           ╚══════════════╝                                                                                  comp_bias
```

The blocks are listed in the next table with the file that holds each one.

| Block | Form | File |
|---|---|---|
| rx | xschem leaf | xschem/rx.sch |
| dcc_pulse, dcc_toggle, strobe_buffer | xschem leaves | xschem/dcc_pulse.sch, xschem/dcc_toggle.sch, xschem/strobe_buffer.sch |
| comp_stage, comp_bias (supply-ripple compensation) | xschem leaves | xschem/comp_stage.sch, xschem/comp_bias.sch |
| coarse_delay, fine_delay | xschem leaves, fine_delay also drawn in Magic | xschem/coarse_delay.sch, xschem/fine_delay.sch, mag/fine_delay.tcl |
| cell_load (a cell input stopped after its first stage) | xschem leaf | xschem/cell_load.sch |
| detector, tspc_div8 | xschem leaves | xschem/detector.sch, xschem/tspc_div8.sch |
| dcdl_cell, master_line, strobe_path, joist_analog | SPICE | spice/ |
| joist_ctrl, joist_regs, joist_logic | SystemVerilog | rtl/ |
| phase-domain model and measurements | Python | joist/ |

## 2. Results

The table gives every row of the specification with its worst figure over the corners tt, ss and ff. Figures of the line, curve, mismatch, strobe and loop benches come from schematic netlists with estimated wire loads, except the fine section, which is simulated from its extracted layout (capacitance only) in every cell. Those of the model bench come from the phase-domain model fitted to block runs of the same corner, and those of the logic and flow benches from the RTL and the stock flow. The curve bench drives each code bit through sky130_fd_sc_hd__buf_2 from a DC level. In the product each master bit leaves joist_logic through sky130_fd_sc_hd__clkdlybuf4s15_1, which the flow's hold repair places on every output, and runs to four cells and a 5 fF route. A development variant of the curve bench with that driver and the bits loaded by three more cells and the routes gave curve_dnl_high 1.412 LSB at ss and 1.347 at ff, monotonic 3.98 ps at ff and monotonic_hot 2.56 ps, within 0.06 LSB and 0.3 ps of the table; other drivers and loads move curve_dnl_high from 1.15 to 1.75 LSB (`signoff/pending`, code_bit_drive). Every figure comes from the clean-clone CI run of commit 6e69390 (`bash .ci/run`, empty HOME, eight cores), which ended in SIGNOFF PASS for fine_delay and SIGNOFF OPEN for joist, with curve_dnl_high missed and listed in `signoff/pending`. `make datasheet` writes the figures of the latest run to `doc/datasheet.md`.

| Row | Limit | Figure | Corner | Run and source | State |
|---|---|---|---|---|---|
| master_span_short | at most 2.25 ns | 2.223 ns | ss | line, schematic, fine section extracted | met |
| master_span_long | at least 4.4 ns | 7.952 ns | ff | line, schematic, fine section extracted | met |
| monotonic | at least 0 ps | 4.28 ps | ff (5.57 at tt, 7.28 at ss) | curve, schematic, fine section extracted, code bits through sky130_fd_sc_hd__buf_2, the cell driven as placed | met |
| monotonic_hot | at least 0 ps | 2.51 ps | ff, 1.89 V, 125 C (4.85 at tt, 1.89 V, 125 C) | curve, schematic, fine section extracted, code bits through sky130_fd_sc_hd__buf_2, the cell driven as placed | met |
| fine_dnl_high, fine_dnl_low | within 0.8 LSB | 0.097 and -0.301 LSB | ff, ff | curve, schematic, fine section extracted, code bits through sky130_fd_sc_hd__buf_2 | met |
| curve_dnl_high | at most 0.8 LSB | 1.391 LSB | ss (0.632 at tt, 1.353 at ff) | curve, schematic, fine section extracted, code bits through sky130_fd_sc_hd__buf_2 | missed |
| curve_dnl_low | at least -0.8 LSB | -0.337 LSB | ff (-0.294 at tt, -0.268 at ss) | curve, schematic, fine section extracted, code bits through sky130_fd_sc_hd__buf_2 | met |
| fine_dnl_drawn | at most 0.8 LSB | 0.367 LSB | ss (0.296 at tt, 0.252 at ff), the falling edge | fine, extracted fine section between a coarse stage and a cell input | met |
| cell_mismatch | within 30 ps, 3 sigma | -12.9 to 12.7 ps (mean ± 3 sigma) | tt, 30 samples | mismatch, schematic, fine sections extracted | met |
| duty | 47 to 53 % | 51.99 % | ss, 400 MHz (49.63 to 51.99 % over corners and both periods) | strobe, schematic, slave's fine section extracted | met |
| min_pulse | at least 45 % | 48.01 % | ss, 400 MHz | strobe, schematic, slave's fine section extracted | met |
| jitter_pp | at most 35 ps | 24.32 ps | ss (11.65 at tt, 9.61 at ff) | strobe, schematic, slave's fine section extracted | met |
| duty_cold, min_pulse_cold | 47 to 53 %, at least 45 % | 52.08 % and 47.91 % | ss, 1.71 V, −40 C | strobe, schematic, slave's fine section extracted | met |
| jitter_pp_cold | at most 35 ps | 22.24 ps | ss, 1.71 V, −40 C | strobe, schematic, slave's fine section extracted | met |
| lock_typical | at most 128 cycles | 116.5 cycles | tt | loop, settling run (joist_analog on transistors but the line and divider, RTL in d_cosim), fine sections extracted | met |
| lock_corners | at most 128 cycles | 116.6 cycles | ss (116.5 at tt, 116.4 at ff) | loop, settling run | met |
| slave_delay | 595 to 655 ps | 631.9 ps | ss (630.9 at tt, 629.1 at ff) | loop, transistor run at its own dither pair, the code further from 625 ps, fine sections extracted | met |
| slave_delay_tight (stretch) | 610 to 640 ps | 631.9 ps | ss | loop, transistor run, fine sections extracted | met |
| power | at most 3 mW | 2.76 mW | tt (1.92 mW analog, 0.841 mW logic) | loop, transistor run, fine sections extracted, and the flow's power report | met |
| model_agreement | at most 20 % | 17.6 % | ss (0 % at tt and ff) | loop, model against the settling run | met |
| lock_250, lock_400 | at most 128 cycles | 104 cycles | every corner | model | met |
| relock | at most 40 cycles | 31 cycles | every corner | model | met |
| random_jitter (stretch) | at most 2 ps | not estimated | | model | open |
| logic_bench, logic_reset | 0 | 0 and 0 | | logic, RTL in Icarus | met |
| flow_violations | 0 | 0 | | flow, stock OpenROAD flow | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 1.637 and 0.084 ns | slow, fast | flow, stock OpenROAD flow | met |
| idle_update, idle_update_cold, idle_update_hot (rows of the project) | no edge | 0 edges | tt, ss, ff, ss, 1.71 V, −40 C and ff, 1.89 V, 125 C | idle, schematic, slave's fine section extracted | met |

The strobe bench runs the placed strobe path (the subcircuit strobe_path) with SSTL_18 and SSTL_15 sources, the gate's fall swept across the postamble, and 20 mV of 10 MHz ripple that runs for 1.2 µs before the first measurement. It first samples the path on the lock code with sixteen pad edges over one settled ripple period, rising edges every 45 degrees, and the ripple term is the larger peak-to-peak spread of the rising and of the falling delays. The rising edge with the longest delay sets the phase of the bursts, so the first burst, which starts from a rested cell and carries the longer code of the lock pair, meets the slowest phase and the next the fastest. The bench steps the slave across the lock pair and across the carry nearest it, and jitter_pp is the worse pair. The next table gives its figures in the CI run of commit 6e69390.

| Figure | tt | ss | ff | ss, 1.71 V, −40 C | Budget |
|---|---|---|---|---|---|
| lock code, carry code | 23, 31 | 6, 15 | 43, 47 | 5, 15 | |
| slowest phase after the supply trough (degrees) | 0 | 225 | 0 | 0 | |
| ripple term (ps) | 3.03 | 5.18 | 3.86 | 6.77 | 16 |
| code step (ps) | 8.26 | 9.97 | 6.33 | 10.63 | 12 |
| burst history of the slave (ps) | −1.80 | −1.02 | −2.20 | −0.81 | 5 |
| lock pair (ps) | 10.96 | 20.46 | 9.61 | 15.27 | |
| carry pair (ps) | 11.65 | 24.32 | 7.96 | 22.24 | |

At ss the lock pair is at least the sum of the ripple term and the code step, but at tt, ff and ss, −40 C it is 0.3, 0.6 and 2.1 ps below that sum (`signoff/pending`, strobe_term_sum). The phase is found to 45 degrees, so a burst may meet the slowest phase up to 22.5 degrees off it. The gate-window cases (200 ps pad edges, vref 30 mV either side of centre, the gate falling at the last strobe edge and at the end of the postamble) gave no wrong edge at any corner.

jitter_pp_cold was missed on the carry pair 15/16 up to commit 0f6c204 (48.86 ps), since the fine span was 0.920 of a coarse unit at ss and about 0.88 at ss, −40 C, so the slave stepped about two fine steps at the carry. The fine section was redesigned so that its span follows the coarse unit more closely (section 4 and `doc/failures.md`, sections 11 and 13), the coarse carries were trimmed (`doc/failures.md`, section 8), and the compensation bias now sets its gain by finger ratios of like devices (`doc/ripple_proposal.md`, section 10), which gives a ripple term of 6.77 ps at ss, −40 C against 14.75 ps before. The carry pair at ss, −40 C fell to 22.24 ps. At ss the carry pair now sets jitter_pp (24.32 ps), since the fine span there is 0.877 of a coarse unit.

Lock counts from the bus edge that releases the override, so it includes the crossing of the release into the ref8 domain. The model agreement compares the model with the settling run, whose detector, strobe path and slave are transistors and whose line and divider are stand-ins sharing the model's fit of the line in place (section 5). That fit also sets the stand-ins, so the row does not see an error of the line (`signoff/pending`, model_line_blind).

The open items and their reasons are in `signoff/pending`. The detector's offset in place is +4.02 ps at tt, +5.58 ps at ss and +2.83 ps at ff (CI run of commit 6e69390, taken from the line in place at code 0 and the latch's lead over its replica there, not by bisection in place), against a budget of 20 ps. The analog power at tt is 1.92 mW, above the 1.55 mW that the plan budgets for the analog blocks. By block it is 0.73 mW in the slave, 0.34 mW in rx, 0.18 mW in strobe_buffer, 0.14 mW in dcc_pulse, 0.13 mW in dcc_toggle, 0.12 mW in the compensation stage and its bias, 0.17 mW in the master line, 0.06 mW in the detector and 0.06 mW in the divider (same run, at the pair's worse code).

The plots in this file are made by `tools/plots.py` from the run folders of the runs they name. The curve below is from the curve bench of the CI run of commit 6e69390, with each cell driven as placed, the code bits driven through kit buffers and the fine section extracted.

![Code-delay curve](doc/curve.png)

## 3. Use

The project needs `signoff`, the sign-off tool installed on the build machine, besides ngspice 45, xschem, Magic, netgen, KLayout, Verilator 5, Icarus Verilog, Yosys, OpenROAD-flow-scripts and the SKY130 PDK under `PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. Every item that is not met yet, or not built yet, stands in `signoff/pending` with its reason, and `signoff run` prints those items as open.

Two commands do all the set-up. The first builds the netlists and the co-simulation model, reruns the whole sign-off and writes `doc/datasheet.md` from its results. The second builds what the tests need and runs them.

```
make datasheet
make test
```

`bash .ci/run` is what continuous integration runs. It installs the packages, builds everything from source, runs `make test` and then `signoff run` on every configuration in `signoff/`. Development benches of single blocks are in `sim/`, one configuration for each block (for example `signoff sim sim/det.toml detector_offset --corner ss`), and `make devloop` closes the loop on behavioural blocks around the RTL. `sim/fine_wires.toml` runs the delay-cell benches with the drawn fine section's wiring added to its schematic netlist, which `make fine-wires` writes to `build/fine_wires/`.

## 4. Design rules

Leaf cells are xschem schematics, netlisted by the build into `build/netlist/`. Every device carries its junction areas (for nf = 1, ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um). Wire loads of the schematic leaves are estimated by one rule. Every internal signal net of a leaf carries 1 fF to ground and every output port 2 fF. The fine section carries none, since it is simulated from its extraction. `joist_analog` adds 10 fF on the launch, replica and line routes and 5 fF on each master code bit. `strobe_path`, the one subcircuit of the strobe path that joist_analog places and the strobe bench instantiates, adds 2 fF on each slave code bit, and 2.5 fF and 1.5 fF on the slave's input and output, which matches the master cells' mean extra load. Every block of the strobe path after rx runs on its vdd_path port, which joist_analog ties to vdd.

The fine section is the one drawn block. `mag/fine_delay.tcl`, run by `make layout`, places every device and wire by coordinates in Magic and writes `build/mag/fine_delay.mag` and its GDS. The sizes of the transmission gates, loads, driver and buffers are named values at the top of the script. The section is one row between a vss rail at the bottom and a vdd rail at the top, so each cell's coarse section abuts it on the left and the next cell on the right. Gates run across strips of diffusion, so one poly line serves each binary group of loads. Each load's gate capacitor is one device below its strip, turned so that its width runs up the row, and the height of the row follows that width. The source rows of the node driver and of the buffer stages reach their rails in metal1 along their whole length, and the stages are linked in metal1. The pins are given in the next table, in um from the lower left corner.

| Pin | Layer | Place |
|---|---|---|
| in | metal1 | left edge, 2.825 to 3.055 |
| out | metal1 | right edge, 2.825 to 3.055 |
| f0, f1, f2, f3 | metal2, 0.26 wide across the whole row | centred at 0.82, 1.26, 1.70 and 2.14 |
| vss, vdd | metal1 and li rails, 0.48 wide across the whole row, with their taps | 0 to 0.48 and 5.26 to 5.74 |

`signoff/fine_delay.toml` judges the drawn section alone. It shows zero errors in the kit's KLayout deck and in Magic's full rules, matches the schematic in netgen, extracts capacitance only, and meets fine_dnl_drawn at tt, ss and ff with the fine bench, which drives the section from a coarse section at coarse codes 0 and 15 into a cell input. The area of the section is its abutment box, 51.49 um by 5.74 um or 295.55 um². The figure fine_delay.area_um2 of the LVS run, 311.08 um², is the GDS bounding box, which also holds the n-well's overhang of 0.20 um at each side and 0.18 um at the top and the tap implant 0.075 um below the vss rail. The capacitance-only extraction holds 79 devices (the schematic's 78, with the pull-up drawn as two fingers) and 231 capacitors, with 78.7 fF of wiring in all (the pex figure fine_delay.wiring_fF). The drawing of commit c196758 put 9.63 fF of it on the node, the largest of the node's loads after the fifteen transmission gates, and 0.76 fF on a load net on average, and these shares were not measured again at the present sizes. fine_dnl_drawn is 0.296, 0.367 and 0.252 LSB at tt, ss and ff, always on the falling edge, whose span is 47.4 ps against 120.5 ps rising at tt (`signoff run signoff/fine_delay.toml`, commit 6e69390, SIGNOFF PASS). Its planted fault draws every transmission gate's pmos gate line from the code bit instead of its complement, and LVS fails on it. The picture below is made by `make layout-plot` (`tools/layout_plot.py`, with KLayout's Python module under `PYTHON_EXE`) from the GDS that the script writes.

![Drawn fine section](doc/fine_delay_layout.png)

The section extracted with wire resistance is run by the development configuration `sim/rcx.toml`, which places the drawn section in every cell of the line bench, the ratio bench (`benches/curve_run.py --ends`) and the fine bench. Resistance is its default, and `-D extraction=c` gives sign-off's capacitance-only extraction, for example `signoff sim sim/rcx.toml ratio --corner ss -D extraction=c`. With resistance the extraction holds 79 devices, 638 capacitors and 1,589 resistors. The next table gives the ratio bench with the section extracted both ways, from development runs of commit da22f6f, which drew the loads at W 0.68, with the coarse section before its trims and the cell input from their schematics, each pinned to one core. The code-0 delay is one cell's rising delay at code 0, the fine span is the mean over the sixteen fine sections, and ff_hot is ff devices at 1.71 V and 125 C.

| Corner | Code-0 delay, C / RC | Fine span, C / RC | fine_ratio, C / RC | Shortest carry step, C / RC |
|---|---|---|---|---|
| tt | 423.7 / 446.8 ps | 107.3 / 109.4 ps | 0.848 / 0.865 | 17.9 / 15.3 ps |
| ss | 545.7 / 569.6 ps | 134.8 / 136.8 ps | 0.841 / 0.854 | 21.3 / 19.3 ps |
| ff | 329.9 / 351.2 ps | 83.5 / 85.4 ps | 0.804 / 0.822 | 16.6 / 14.5 ps |
| ff_hot | 411.1 / 432.6 ps | 101.8 / 102.7 ps | 0.836 / 0.843 | 10.2 / 8.8 ps |

Resistance adds 21 to 24 ps to a cell at code 0 and raises fine_ratio by at most 0.018 (at ff), and fine_ratio stays below 1 at every point. Both extractions put it below the band of 0.93 to 0.97 that the schematic with estimated wiring gives. With resistance the line bench gives a min_delay_ns of 2.317 ns at ss, so master_span_short is missed by 67 ps, against 2.218 ns capacitance only. Its max_delay_ns at ff is 8.005 ns with resistance and 7.910 ns without, well above 4.4 ns. The line bench was not run at tt or ff_hot. The loads were later widened on the capacitance-only extraction (doc/failures.md, section 11), and the section was then resized so that its span stays below a coarse unit at 1.89 V, 125 C, with pmos gate halves of 0.42 um, nmos halves of 0.70 um, a pull-down of 2.0 um on in and loads of W 1.07 um (doc/failures.md, section 13). With the code bits driven through kit buffers its fine ratio is 0.923, 0.877 and 0.892 at tt, ss and ff and 0.867 to 0.957 over the twelve crossings of section 6, outside the band at ss and ff (pending fine_ratio_band). With resistance the ratio bench gives 0.955 at tt and 0.969 at ff, both at 1.89 V, 125 C, 0.014 and 0.012 above capacitance only, and every carry steps forward (3.18 and 1.23 ps, `signoff sim sim/rcx.toml ratio --corner tt,ff --at vdd=1.89 --at temp=125`, commit 6e69390). The line bench with resistance was not run at these sizes.

Every load that stands only for a cell input is cell_load: the dummy after line_out, the slave's load, the detector's replica load and the loads in the benches. It holds the input devices of a cell, with their first-stage outputs loaded as in the cell, so nothing beyond the first stage switches. Against a whole coarse section as load, the cell delay moves by at most 0.017 ps at the ten codes of `signoff sim sim/cellload.toml load_match --corner tt` (development run of commit bf4998a).

The detector's replica output is loaded exactly as launch is, by a cell input on the same b7 and an equal route, so the sample side is timed by an edge of the same delay and slope as the launch and line output.

## 5. The loop bench

The closed loop on transistors runs for over an hour a corner, so the loop bench uses the two runs that the specification allows. Both start from the same block runs at the corner: unit weights of one cell, the divider with the reference stopped, the master line in place at code 0, and the master line in place inside joist_analog at five codes around the two lock points of the 10 % period step (the pair at 2.5 ns and the codes either side, and the pair at 2.75 ns with the code below). The model's line is fitted to the codes in place by least squares, with an end delay and separate gains on the fine and coarse weights of the lone cell, and the latch lead over the replica at code 0 gives the detector's offset in place. The model and the settling run's stand-ins share that fit.

1. The settling run. joist_analog runs on transistors with the strobe idle, except the master line and the divider. These are stand-ins of XSPICE gates with the fitted delays (a buffer for the end and intrinsic delay, a weight and bypass for each code bit, and a ripple count of eight reference edges), whose bridges drive line_out and ref8 with the edges of the block runs. The RTL runs in d_cosim. The run starts in counter mode at the fitted code nearest 2.5 ns plus four LSB (an override write and its release), holds lock, then takes a 10 % period step to 2.75 ns. It gives lock_cycles, counted from the bus edge that releases the override, and trajectory_error_pct against the model.
2. The transistor run. joist_analog alone runs at 400 MHz with the strobe running and the codes held, at a time step of at most 10 ps, until just after the third ref8 falling edge, where the decision is read. ref8 must count eight reference cycles. It starts from the pair that the line in place puts at T (or the model's pair where the deck did not measure both codes), and each deck runs the slave on its own master code, so the two decks of the pair give the slave delay at both codes. The lower code is the one that a relock from above loads and the upper code the one that lock from reset loads. slave_delay_ps is the one further from 625 ps, and slave_delay_low_ps and slave_delay_high_ps are both printed. power_mw is the worse code's analog supply power plus the logic's 0.841 mW at typical from `flow/logic_power.txt` (generated from the flow's power report, ref8 at 50 MHz). The analog power is also printed by block.

In the loop bench of the CI run of commit 6e69390, with the fine section extracted, the transistor pairs were 23/24 at tt, 6/7 at ss and 43/44 at ff, each equal to the model's pair and to the pair of the line in place. The slave delay at the lower and upper code of the pair was 622.7 and 630.9 ps at tt, 622.0 and 631.9 ps at ss, and 622.9 and 629.1 ps at ff. The fit gives the fine weights in place 0.98, 1.01 and 1.00 times a lone cell's and the coarse weights 1.00, 1.00 and 0.99 times at tt, ss and ff, against 1.05, 1.05 and 1.13 for the fine weights with the section of commit 348067d.

The settling run at tt of the loop bench in the CI run of commit 6e69390 is plotted below, with the detector, strobe path and slave on transistors and the line and divider stand-ins. The SAR runs from reset, the override then presets the code four LSB above the line's nearest code to 2.5 ns, and after its release the counter walks to lock, holds it, and follows the 10 % period step.

![Settling run at tt](doc/lock.png)

## 6. Crossings

Each block's shortest bench was run once outside CI at slow and cold (ss devices, 1.71 V, −40 C) and at fast and hot with a low supply (ff devices, 1.71 V, 125 C). The figures below come from schematic netlists with estimated wire loads, from the commands given with each. No row is judged at these points. The master line and slave cell rows were run with the delay cell of commit 5a4e2e7, and the other rows with the cell before its fine section was trimmed, so the strobe path row predates it. None was run again with the drawn fine section. Every row predates commit bf4998a, which changes coarse group 2 and moves every code timed at tt, ss and ff by at most 1.5 ps (`doc/failures.md`, section 12), and commit 6e69390, which resizes the fine section.

| Block | Run | ss, 1.71 V, −40 C | ff, 1.71 V, 125 C |
|---|---|---|---|
| master line | `signoff sim signoff/joist.toml line --corner ss --at temp=-40` (and `--corner ff --at vdd=1.71 --at temp=125`) | code 0 1.945 ns, code 255 12.66 ns | code 0 1.554 ns, code 255 9.341 ns |
| strobe path | `signoff sim sim/strobe_path.toml budget` at the same points | pad to dqs_out 1363/1350 ps (rise/fall), 2.14/1.84 ps/mV; rx 239/194 ps | 1175/1171 ps, 0.98/0.92 ps/mV |
| rx and dcc_pulse | `signoff sim sim/strobe_path.toml front` | skew +17.9 ps (SSTL_18), −33.0 ps (SSTL_15); pulses 587/558 ps pass the slave at code 255 and 250 MHz | skew +15.6 and +8.2 ps; pulses 393/371 ps pass |
| slave cell | `signoff sim sim/dcdl.toml slave_pulse` (lone and burst pulses from a fine-section driver) | 550 ps pulses pass at every code, narrowest 269 ps out at code 255, and a burst pulse is up to 14.4 ps faster than a lone one; 250 ps pulses lost at codes 14, 31, 142 and 255 (1 out for 10 in) | 550 ps pulses pass at every code, narrowest 386 ps out, a burst pulse up to 9.8 ps faster; 250 ps pulses lost at the same codes |
| detector | `signoff sim sim/det.toml detector_offset` | offset −8.48 ps | −5.0 ps |
| tspc_div8 | `signoff sim sim/det.toml divider_stop` and `div_delay` | no ref8 edge with ref stopped high or low; ref to ref8 879/590 ps | none; 574/461 ps |

Passives against transistors (ss devices with low resistance and capacitance, ff devices with high) are the corners ss_lowrc and ff_highrc of `sim/corners.toml`. The detector and divider benches gave exactly their ss and ff figures there, since neither holds a kit resistor or capacitor and the wire loads are fixed estimates. comp_bias holds both, and its gain is now set by finger ratios of like devices, so the strobe bench (`signoff sim sim/strobe_corners.toml strobe --corner C`, development runs of commit d451988, fine section extracted) gives a ripple term of 4.42 ps and jitter_pp 22.56 ps at ss_lowrc, on the carry pair 15/16, and 4.46 ps and 9.76 ps at ff_highrc, with duty 51.99 and 49.63 % and the shortest phase 48.0 and 49.6 %. The ratio bench gives exactly the ss and ff fine ratios at these corners (0.877 and 0.892), since the fine section and the delay cell hold no kit resistor or capacitor. The bias of commit 0f6c204, whose gain followed the xhigh_po resistance, gave ripple terms of 19.97 and 26.65 ps and jitter_pp of 43.08 and 45.03 ps there. The first rows of the table were run with the cells of their own commits and were not run again with the new fine section, coarse trims and bias.

The code-delay curve was run at every crossing of tt, ss and ff devices, 1.71 and 1.89 V and −40 and 125 C, with the fine section extracted and each code bit driven through sky130_fd_sc_hd__buf_2 (`signoff sim signoff/joist.toml curve --corner C --at vdd=V --at temp=T`, development runs on commit 6e69390). Four of the points are those of sign-off (ss, ff and the two of monotonic_hot), and their figures equal those of the CI run of commit 6e69390. The next table gives the fine ratio, the smallest step and the curve DNL at each. The curve is monotonic at every crossing, and its carries exceed the 0.8 LSB of curve_dnl_high at seven of them (`signoff/pending`, curve_dnl_high and curve_crossing_dnl).

| Devices | Supply | Temperature | Fine ratio | Smallest step | Curve DNL |
|---|---|---|---|---|---|
| tt | 1.71 V | −40 C | 0.914 | 5.91 ps | −0.325 to +0.672 LSB |
| tt | 1.71 V | 125 C | 0.890 | 6.39 ps | −0.253 to +1.096 LSB |
| tt | 1.89 V | −40 C | 0.943 | 4.57 ps | −0.367 to +0.317 LSB |
| tt | 1.89 V | 125 C | 0.942 | 4.85 ps | −0.349 to +0.597 LSB |
| ss | 1.71 V | −40 C | 0.907 | 7.00 ps | −0.324 to +0.897 LSB |
| ss | 1.71 V | 125 C | 0.877 | 7.28 ps | −0.268 to +1.391 LSB |
| ss | 1.89 V | −40 C | 0.940 | 5.86 ps | −0.300 to +0.549 LSB |
| ss | 1.89 V | 125 C | 0.917 | 6.58 ps | −0.232 to +1.069 LSB |
| ff | 1.71 V | −40 C | 0.867 | 4.93 ps | −0.357 to +1.712 LSB |
| ff | 1.71 V | 125 C | 0.894 | 5.62 ps | −0.255 to +1.327 LSB |
| ff | 1.89 V | −40 C | 0.892 | 4.28 ps | −0.337 to +1.353 LSB |
| ff | 1.89 V | 125 C | 0.957 | 2.51 ps | −0.624 to +0.284 LSB |

## 7. Run times

The times below are wall-clock times on this machine, eight cores shared by every run.

| Run | Time |
|---|---|
| Closed loop on transistors with the RTL in d_cosim through the 10 % period step (`make loop-transistor CORNER=tt`, and ss and ff, commit fcccacb, 979.5 ns simulated, the three corners side by side, one core each) | 50.6, 45.4 and 59.5 minutes of ngspice CPU at tt, ss and ff (50, 45 and 59 minutes wall clock), about 8 to 10 minutes of it the block runs. The run of commit 5bc8b69 with the earlier delay cell took 93.4, 80.4 and 107.5 minutes |
| Loop bench, one corner (three block decks and the line in place at five codes, then the settling run beside the two transistor decks of the pair) | 14.7, 16.9 and 22.8 minutes of ngspice CPU at tt, ss and ff in the CI run of commit d0ffcbd, of which 4.3 to 7.0 minutes the line in place, 3.9 to 4.1 minutes the settling run and 2.5 to 3.4 minutes each transistor deck. At ff the model's pair was one code low, so a third transistor deck ran. It was 30 minutes of CPU at tt before the line was fitted in place (development run) |
| Model bench, one corner | 5.9, 8.1 and 9.3 minutes of ngspice CPU at tt, ss and ff in the CI run of commit d0ffcbd, 4.2 to 7.0 minutes of it the line in place at five codes |
| Curve bench, 256 codes, one corner, in four parts side by side (`benches/curve_run.py`) | 9 to 12 minutes in the CI run of commit a6408fc; 638 s of ngspice analysis time at tt with one core a part (686 s before the runs started at time zero, development runs). As one run before these changes it took 37 minutes at tt |
| Strobe bench, one corner (400 MHz once, 250 MHz once, and 400 MHz at ss, −40 C for the cold rows), one core a run | 190 to 240 s of CPU a 400 MHz run and 71 s at 250 MHz with the ripple run for 1.2 µs before the first burst, against 150 to 220 s and 42 s before (development runs of commit ce0a484, /usr/bin/time, one core) |
| Development deck slave_pulse, one corner | about 4 to 6 minutes |
| Configuration of the drawn fine section (`signoff run signoff/fine_delay.toml -j 3`: DRC, LVS, extraction, the fine bench at tt, ss and ff and the layout fault, commit 348067d) | 1.6 minutes (95 s) and 4.5 minutes of CPU (269 s user and system, /usr/bin/time) |
| Whole `.ci/run` on eight cores, clean clone, empty HOME, ../shared beside it, no other runs on the machine (commit 6e69390: the fine section resized, the curve bench's code bits through kit buffers) | 31.8 minutes (1,908 s), of which the joist spec check took 1,756 s and its planted faults 51 s, and 222.7 minutes of CPU (13,360 s user and system, /usr/bin/time), over the 30 minutes and 200 minutes of CPU aimed for, so two cores need at least 111 minutes against 120. It ended in SIGNOFF PASS for fine_delay and SIGNOFF OPEN for joist, with curve_dnl_high missed. Its benches are those of the run of commit bf4998a but for the idle bench's 10 ps steps and the curve bench's kit buffers, so most of the 87.2 minutes of that run is put down to a slower machine, which was not measured again. The run of commit 36830a0, which changes only documents, took 26.7 minutes (1,603 s) and 185.3 minutes of CPU (11,119 s) with every figure equal. Open in `signoff/pending` as ci_time |
| Whole `.ci/run` on eight cores, clean clone, empty HOME, ../shared beside it, no other runs on the machine (commit bf4998a: group 2 of the coarse section rests as when on, the idle bench, and the locked row monotonic_hot, which adds two curve runs) | 87.2 minutes (5,233 s), of which the joist spec check took 4,808 s and its planted faults 152 s, and 577 minutes of CPU (34,628 s user and system, /usr/bin/time), over the 30 minutes and 200 minutes of CPU aimed for. It ended in SIGNOFF PASS for fine_delay and SIGNOFF OPEN for joist, with monotonic_hot missed. The machine was slower than for the earlier rows: the fine bench at tt, whose deck and netlist this commit does not change, took 147 s of CPU at a load average of about 1.5 (`signoff sim signoff/fine_delay.toml fine --corner tt`) against 67 s in the next table. |
| Whole `.ci/run` on eight cores, clean clone, empty HOME, ../shared beside it (commit 40973ad: the fine section redrawn with one device a load, 79 extracted devices a section against 109, the coarse carries trimmed and the like-device bias; two development curve runs of four processes each shared the machine for its first two minutes) | 26.5 minutes (1,590 s), of which the joist spec check took 1,450 s and its planted faults 51 s, and 175.7 minutes of CPU (10,543 s user and system, /usr/bin/time), within the 30 minutes and 200 minutes of CPU aimed for, so two cores need at least 88 minutes against 120. It ended in SIGNOFF PASS for fine_delay and for joist |
| Whole `.ci/run` on eight cores, clean clone, empty HOME, no other runs on the machine (commit 3d9191f, the fine section drawn and extracted in every bench) | 34.9 minutes (2,093 s) and 227 minutes of CPU (13,620 s user and system, /usr/bin/time), over the 30 minutes and 200 minutes of CPU aimed for; two cores need at least 114 minutes against 120. It ended in SIGNOFF PASS for fine_delay and SIGNOFF OPEN for joist, with jitter_pp_cold missed and listed in `signoff/pending`, and every figure equal to the development runs of commit 348067d. The run of commit 8f7f365 with the schematic fine section took 24.7 minutes and 171 minutes of CPU. The growth is open in `signoff/pending` as ci_time |
| Whole `.ci/run` on eight cores, clean clone, empty HOME, no other runs on the machine (commit 138f874) | 27.2 minutes (1,633 s), of which the spec check took 1,548 s and the planted faults 56 s, and 186.7 minutes of CPU (11,203 s user and system, /usr/bin/time), so two cores need at least 94 minutes against 120. It ended in SIGNOFF OPEN, with jitter_pp_cold missed and listed in `signoff/pending` |
| Whole `.ci/run` on eight cores, clean clone, empty HOME (commit d0ffcbd, with up to two development decks of one core each sharing the machine for its first 15 minutes) | 22.4 minutes (1,345 s), and 130 minutes of CPU (7,816 s user and system, /usr/bin/time), so two cores need at least 65 minutes against 120. It ended in SIGNOFF OPEN, with jitter_pp and jitter_pp_cold missed and listed in `signoff/pending` |
| Whole `.ci/run` on eight cores, clean clone, empty HOME, no other runs on the machine (commit ac5e5ae, the same code as a6408fc with its documents) | 45 minutes (2,676 s), of which the spec check took 2,517 s and the planted faults 109 s, and 313 minutes of CPU (18,762 s), so two cores would need at least 156 minutes. It ended in SIGNOFF PASS with every figure equal to the run of commit a6408fc |
| Whole `.ci/run` on eight cores, clean clone, empty HOME (commit a6408fc, with two development runs of up to four processes sharing the machine for its first 15 minutes) | 48 minutes (2,900 s), of which the spec check took 2,734 s and the planted faults 112 s, and 321 minutes of CPU (19,290 s), so two cores would need at least 161 minutes. It ended in SIGNOFF PASS. The run of commit c47e8d4 took 40 minutes |
| Whole `.ci/run` on eight cores, clean clone, empty HOME, no other runs on the machine (commit 1203b17) | 36 minutes (2,173 s), of which the spec check took 2,010 s and the planted faults 119 s, over the 30 minutes aimed for. It ended in SIGNOFF PASS. The wall times of its single runs add up to about 340 minutes, with up to 14 processes sharing the cores, so the time on two cores was not established. The run of commit 5a4e2e7 took 95 minutes |

Each bench was also run alone on one core, to show where the CPU time of the sign-off goes. The next table gives the user and system time of `signoff sim signoff/joist.toml BENCH --corner C -j 1 --out DIR` under `/usr/bin/time`, pinned to one core with taskset and with JOIST_PARALLEL_RUNS=1. The fine bench came from `signoff sim signoff/fine_delay.toml fine`, the logic bench from `make -s logic` and the flow from `bash flow/run.sh` with FLOW_CORES=1. Every bench simulates the schematic netlists with the fine section extracted. The before column is commit 2bf1ea4 and the after column commit 56aecb2, which changes the line bench alone. Other runs shared the machine throughout, with a load average of about 6.5 for the loop to mismatch runs and 8 to 12 for the line runs. The same line-in-place deck took 372 s in the loop bench and 411 s in the model bench, so a figure of one run can be off by 10 % or more, and the after column of the line bench is longer only because of the load.

| Bench | Corner | CPU before (s) | CPU after (s) | Largest parts (s of ngspice CPU) |
|---|---|---|---|---|
| loop | tt | 1,493 | not rerun | settling run 500, line in place at five codes 372, transistor decks 238 and 273, line_end 83, cell_weights 17, divider_stop 5 |
| model | tt | 545 | not rerun | line in place 411, line_end 84, detector_offset 23, cell_weights 19, divider_stop 5 |
| curve | tt | 538 | not rerun | four parts of 129 to 142 |
| strobe | tt | 711 | not rerun | 400 MHz, 250 MHz and 400 MHz at −40 C (the last runs at ss alone in sign-off) |
| mismatch | tt | 779 | not rerun | 30 samples of about 26 s |
| line | tt | 148 | 238 | 13 transient runs before, 11 after |
| line | ss | 207 | 234 | 13 transient runs before, 12 after |
| fine | tt | 67 | not rerun | 64 runs of the drawn section |
| logic | none | 35 | not rerun | Icarus, three benches |
| flow | none | 403 | not rerun | stock flow on one core |

The line bench's search already runs the code that it settles on and, where its last trial fails, the code above, with the same deck and stop. The droop pair now takes those two delays from the search and runs only a code that the search did not, which saves up to two of its thirteen runs. At tt the two runs left out are 6.3 of the 53.9 ns that the deck simulates (12 %), and at ss, where the search ends on an odd code, one run of 3.2 of 55.2 ns (6 %). The tt decks that signoff wrote for the two runs above were then run by ngspice in turn on one core, old and new twice over at a load average of about 12, and took 175.3 and 181.0 s of CPU with the old deck against 153.8 and 168.6 s with the new one (7 to 12 % less), with the same figures. The line figures before and after the change are listed in the next table (same signoff runs as above).

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| min_delay_ns (master_span_short) | 1.70693 | 1.70693 | 2.19211 | 2.19211 |
| max_delay_ns (master_span_long) | 9.78994 | 9.78994 | 12.394 | 12.394 |
| droop_code | 24 | 24 | 7 | 7 |
| droop_line_ps | 2472.86 | 2472.86 | 2455.12 | 2455.12 |
| droop_step_ps | 33.651 | 33.651 | 45.751 | 45.751 |
| droop_move_ps | 123.893 | 123.893 | 124.434 | 124.434 |
| droop_move_lsb | 3.6817 | 3.6817 | 2.71981 | 2.71981 |

Most of the time goes to decks of the master line in place. The loop and model benches each run line_end and the line at five codes inside joist_analog, about 455 s a bench at tt, and every run starts from its operating point and waits 15.4 ns for the first launch after 10 ns at the fixed 10 ps step. In that deck of the loop bench run above, taken at code 24 alone with ngspice's rusage, 48 s of its 75 s of transient analysis went to device evaluation over 1,890 time points, so its cost follows the number of devices and the step rather than any work that could be left out. Benches share no results, so the two benches cannot share these runs. In one mismatch sample, rerun the same way, about 7 s of its 33 s went to reading and expanding the netlist and the rest to 617 time points of the transient.

Several other routes were tried or checked and not taken. KLU in place of the default solver took 81.6 s against 79.3 s on that line-in-place run, with 2,938 time points against 1,890. ng_nomodcheck and norefvalue, which signoff sets for its own decks, did not shorten the parsing of that deck (4.6 s against 4.2 s). The settling run goes on 21 ns after the sixteenth ref8 edge after the period step, which is the last sample that the comparison reads, but this is 2 % of the run and the stop is shared with the closed transistor loop. The model bench's detector_offset deck (23 s) serves the model only where line_end finds no latch, and it was kept because its figure is cited in the design review. The routes found save little, so whether the clean-clone run meets its aims depends on the cost of the extracted fine section itself.

The closed transistor loop is plotted below against the model fitted to each corner (`python3 sim/loop/plot_loop.py tt=1.8 ss=1.71 ff=1.89`, from the reports of the three runs of commit fcccacb, schematic). From the override to four codes above the fitted code it walked down to lock at 493.1 ns at tt, 480.8 ns at ss and 483.0 ns at ff, held lock on 23/24, 6/7 and 43 to 45, and relocked 11, 9 and 13 decisions after the period step. The slave delay in its lock window was 621.8 to 622.1 ps at tt, 620.2 to 621.4 ps at ss and 619.4 to 620.9 ps at ff. Its codes after the step are 25.8, 20.0 and 34.3 % from the model's against the 20 % that model_agreement allows the settling run, so the comparison is missed at tt and ff. At every corner the transistors start up the ramp about two decisions after the model, and at ss they settle one code below it (`doc/design_review.rst`, section 6). Because it runs about an hour a corner, sign-off uses the two runs of section 5. It has not been run again with the drawn fine section.

![Closed loop on transistors at tt, ss and ff](doc/loop_transistor.png)

## 8. Integration notes

dqs_gate must rise in the read preamble and may fall anywhere from the last falling strobe edge at the pad to the end of the postamble, where the pad starts its return to VTT. dcc_pulse accepts no new strobe edge about two gate stages after dqs_gate falls (397 ps at tt, 526 ps at ss, 308 ps at ff, `signoff sim sim/dcc.toml dcc_gate`), and a pulse that has started is always completed, so no edge is lost or added in that window. This holds for 200 ps and 600 ps pad edges, vref at the centre of the swing or 30 mV either side, SSTL_18 and SSTL_15, at 400 MHz at tt, ss, ff and ss, −40 C and at 250 MHz at tt and ss, also with the gate's fall moved 75 ps outside the window at both ends (`signoff sim sim/dcc.toml gate_window --corner C`, development runs, schematic). The sign-off strobe bench runs both ends of the window at 400 MHz with 200 ps edges and vref 30 mV either side of centre, and prints the wrong edges as wrong_edges_vref_low and wrong_edges_vref_high with no row.

dqs_gate must stay low until lock first rises after reset. That lock loads the slave code without the phyupd handshake, so the coarse muxes may switch while a strobe pulse is inside the slave, and a read running across it can give a high time on dqs_out far below the 45 % of min_pulse; no bench of the project runs reads across the first lock. Once it raises phyupd_ack, the SoC must keep dqs_gate low until phyupd_req falls, since the slave code changes in between.

After the first lock the slave code changes only while dqs_gate is low, and such a change puts no edge on dqs_out or on the slave's output. The idle bench steps the placed strobe path through 21 slave codes, raising and dropping every code bit and taking the carry of each coarse group, with each bit driven through sky130_fd_sc_hd__buf_2 and the pad held at the SSTL_18 low level. dqs_out does not move, the slave's output moves by at most 15 mV and the coarse output by at most 0.106 V, at ff, 1.89 V, 125 C, where group 0 is switched on (`signoff sim signoff/joist.toml idle` at tt, ss and ff and at both crossings, schematic, slave's fine section extracted). The same holds with the pad at VTT (`--at pad_idle=0.9` at tt, ss, −40 C and ff, 125 C) and at the corners ss_lowrc, ff_highrc and ff, 1.71 V, 125 C (`signoff sim sim/strobe_corners.toml idle --corner C`), all development runs.

comp_bias sets bias_comp from a diode fed by a mirror, with no coupling capacitor to charge. bias_comp reaches 99 % of its level 1.25 µs after the start of a 1 µs supply ramp at ss, −40 C, then overshoots by 85.5 mV (`signoff sim sim/like.toml comp_bias --corner ss_cold`, commit 11c3c4c, schematic). The deck takes the last time bias_comp rises through 99 % of its final level, which is its first rise, and does not measure when it comes back within 1 % of its level after the overshoot. In its first sizing it reached 99 % 1.04 to 1.12 µs after the start of the ramp at seven corners, measured the same way (doc/ripple_proposal.md, section 10). Until it settles the strobe path's delay is off its settled value and its ripple is not cancelled. The loop does not depend on it, so the PHY should allow 2 µs, counted from the time the supply has reached its level rather than from power-up, before the first read calibration that relies on the strobe timing; only ss, −40 C has been run with the built bias.

A sudden supply droop moves the master line. For 50 mV at the code nearest 2.5 ns the line moves 122.6 ps at tt (3.72 codes, code 24), 124.8 ps at ss (2.96 codes, code 7) and 106.5 ps at ff (4.12 codes, code 44) (line bench in the CI run of commit 6e69390, schematic with the fine section extracted), which is at or beyond the edge of the ±3 LSB lock window. In the logic bench a sudden line shift of 120 to 125 ps dropped lock in 5 of 8 cases and lock returned within 47 cycles. Scaled in proportion, a droop of up to about 30 mV would stay inside the window at every corner, which is an estimate and was not run. The compensation stage does not act on the master line.

A change of the reference frequency while locked restarts the search once the code has moved more than 16 LSB from the centre of the last lock. For a step from 2.5 to 4.0 ns, or back, lock returns 224 to 241 cycles after the step, 88 after the restart (logic bench case frequency_step, RTL). The PHY should therefore wait 256 reference cycles for lock after it changes the memory clock, or force a relock through the register, which restarts the search at once.
