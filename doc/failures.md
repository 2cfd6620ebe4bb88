# joist design failures

Each entry is a failure met while building the design, with its cause and the fix that was taken. Entries are grouped by block.

## 1. rx

| Failure | Cause | Fix |
|---|---|---|
| SSTL_18 at ss, -40 C never switched, the stage node stopped at 1.04 V | Vtn + abs(Vtp) of the standard devices is about 1.70 V at ss and -40 C, leaving no headroom for tails and pairs at 1.71 V | Tails moved to nfet_01v8_lvt and pfet_01v8_lvt |
| With lvt tails and standard input pairs, SSTL_18 at ss, -40 C still failed | The pair drive from vref 0.9 V less the tail drop is below the standard threshold on both sides | Input pairs made lvt too (P pair at L = 0.35, the shortest lvt PMOS) |
| With an L = 0.15 N pair the rise and fall skew spread over 57 ps across corners and standards | At vref 0.75 V and cold the N pair starves, the bias node rises and the low stage gain turns this into skew at the fixed inverter trip point | N pair at L = 0.3 for gain and the inverter trip re-centred, spread now 38 ps (open, see pending) |
| With the bias node on the input side, delay at ss was 250 to 380 ps and skew up to 77 ps | The input then swings the bias node with the large tail gate capacitance | Not taken, the input drives the output-side pair |
| Delay at ss is 177 to 207 ps against an aim of 120 ps | Tail current of about 130 uA at ss, held by the 0.35 mW budget at tt, charges about 25 fF at the stage node | Open, listed in the pending list with the strobe rows |

The next trials used the rx_wave development deck (`signoff sim sim/rx.toml rx_wave`) with a variant rx netlist, at ss and at ss, 1.71 V, −40 C. The spread is the SSTL_18 rx skew less the SSTL_15 one, 32 ps at ss and 45 ps at ss, −40 C for the product's rx.

| Failure | Cause | Fix |
|---|---|---|
| The rx skew differs between the standards by 10 to 45 ps over the corners | The stage node swings between the tail nodes, which follow vref, so at vref 0.75 V the swing sits about 0.1 V lower while the output trip stays fixed. The static offset (+8 to +13 mV at 0.75 V, rx_offset deck) explains about 12 ps of it at ss | Open (rx_skew in the pending list) |
| Output inverter between the tail nodes gave an SSTL_15 rise of 281 ps at ss | rx_out then only reaches the P tail (1.5 V), through a tail in triode | Not taken |
| One output source on a tail gave a spread of 22 or 13 ps at ss, but +91/+123 or −76/−55 ps of skew at the slave input | The rx_out levels move the dcc_pulse thresholds | Not taken |
| Output header and footer gated by the bias node gave rises of 260 to 450 ps | The bias node rises during the rising edge, and the devices load it | Not taken |
| A diode-connected inverter load on the stage node gave a spread of 10 ps at ss but 24 ps at −40 C, and 578 uW at tt | A load centred on the trip draws current at every level. With the pairs and tails scaled by 0.6 the spread was 4 and 27 ps at 291 uW at ss, and the dcc_pulse skew grew to −45/−53 ps at ss, −40 C | Not taken |
| A capacitive and resistive divider from the stage and bias nodes into the output gate gave a spread of 4 ps at ss and 5 ps at tt, but a 491 ps rise at ss, −40 C | The smaller swing at the output gate leaves the cold output inverter without overdrive. With lvt output devices ss and ss, −40 C moved apart (−16 and +65 ps) | Not taken |
| An lvt output footer gated by the bias node (W = 8) gave a spread of 7 ps at ss and −42 ps at −40 C | The slow rx_out fall pushed the dcc_pulse skew to −56 to −157 ps | Not taken |
| Tails and pairs resized (P tail 24, N tail 5, either pair 12 um) left the spread at 28 to 36 ps at ss and 41 to 55 ps at −40 C | The sizes move both standards together | Not taken |
| A deliberate pair imbalance (P pair 11 um or N pair 10 um) | It shifts both standards almost equally (at most 7 ps apart for a 22 ps shift) | Not taken |
| Weak clamps on the stage node driven by rx_out gave −29/−63 ps at ss | Their hysteresis | Not taken |

## 2. dcc_pulse, dcc_toggle and strobe_buffer

| Failure | Cause | Fix |
|---|---|---|
| Pulse width about 1.1 ns at tt instead of 250 ps | A five-stage width chain at L = 0.5, whose delay rises roughly as L squared | Two stages at L = 0.25 (234 ps at tt) |
| Path delay 577 and 591 ps, then 388 and 446 ps at tt | Minimum gates against 1 to 2 fF of wire, a P/N ratio of 2 that is too weak in this kit, and the toggle keeper fighting | Output gate merged to save a stage, gates upsized and re-tapered at P/N of about 2.5, keeper at L = 0.3 (284 and 280 ps) |
| Edge skew +11.9 ps at ss and -6.3 ps at ff | The three-high NMOS stack of a NAND3 window slows most when hot | NAND2 window with the gate folded into the closing gates (skew spread about 10 ps) |
| A matching series PMOS in both pull-up stacks widened the skew spread to 24 ps | The extra stage of the rising path, not the stack, sets the drift | Reverted |
| Duty error 1.2 % at tt | The slave node of the toggle waited for the inverted clock, and the output P/N was unbalanced | Buffer and flip-flop output ratios rebalanced (0.04 % at tt, at most 0.26 % over five corners) |
| Identical bursts gave last high times of 48.6 to 50.1 % | A maximum time step of period/50 was too coarse along a 36-inverter stand-in | Maximum step capped at period/400 in the gate bench and period/500 in the path bench |
| A falling dqs_gate cut the last strobe edge when the toggle reset acted at once | The last pulse leaves the slave up to T/4 plus the path delay after the gate may fall | The toggle reset waits for a ten-stage chain (2.06 ns at tt, 1.55 ns at ff) and is released at once on a rising gate |
| Path delay is 353 to 363 ps at ss against an aim of 180 ps, and power 458 uW at tt against 350 uW | Seven gate stages at about 31 ps each at tt with wire loads, and 110 ps for the buffer into 100 fF | Open, listed in the pending list with the jitter row |
| The toggle lost pulses at ss with 45 % or 55 % input duty | The toggle's clock fell through a 0.6 um NMOS, so its master had not settled in gaps of 450 ps or less | Clock NMOS 1.5 um, feedback gate and master pass gate 1 um, and pulses narrowed with L = 0.27 in the width chains |
| The budget deck ran the toggle in the wrong phase at tt | dqs_gate opened while the pad was leaving vref | The gate opens after the pad is low |
| The pulse for the falling strobe edge was 25 to 120 ps narrower than the rising one, and at ff, code 127 and 250 MHz it was lost in the slave | One chain shaped both pulses from opposite ends | Each strobe edge starts its own three-inverter width chain, and the separate slave driver is folded into dcc_pulse's output stage (733 ps outside the slave at ss, from 855 ps) |
| dcc_pulse adds −16 to −33 ps of skew, which follows rx_out's edge rate (−5 to −41 ps as the rx output inverter went from 1/1.2 to 4/4.8 um in development trials) | The rising strobe edge fires the pulse chain straight from the input, while the falling one first passes the in_b inverter, whose delay changes with the input slope | Open (rx_skew in the pending list) |
| A trimmed dcc_pulse (gate stack 1.4 um, footer 2.1 um, pull-ups 1.05 um, input inverter 0.7/1.4 um) saved 13 uW in dcc_pulse and 2.6 uW in rx | The rx output's load and the pulse chain's slope changed together, and the SSTL_15 rise and fall skew at tt moved from −11.3 to −21.2 ps (`signoff sim sim/strobe_path.toml front --corner tt`) | Not taken |
| With dcc_toggle and strobe_buffer narrowed, the path from slave output to dqs_out became 61 to 66 ps longer at ss (433/452 ps against 372/386 ps) and jitter_pp at ss rose from 21.07 to 22.76 ps | Smaller drive into the same loads | Kept, since the jitter row holds 12 ps of margin at ss. The path outside the slave is further from its 300 ps share at ss |
| With 200 ps pad edges and vref 30 mV below centre, a dqs_gate falling at the end of the postamble left dqs_out high after the burst (2 to 4 wrong edges a run at 400 MHz at tt, ss, ff and ss, −40 C, and at 250 MHz at tt and ss, gate_window development deck) | dcc_pulse shut its gate only after a four-stage hold-off (558 ps at tt), longer than rx takes to pass the pad's return to VTT, and the same hold-off cut the last real pulse by up to 30 ps | New pulses are blocked two stages after the gate falls (397 ps at tt, second stage at L = 0.35), and a pulse that has started holds its own footer (0 wrong edges in 216 cases, also with the gate's fall 75 ps outside the window) |
| A two-stage block with the footer hold alone made the last pulse up to about 80 ps short at tt | The keeper MP19 fought the hold device once the gate had closed | MP19 in series with a minimum PMOS gated by out |
| Both block stages at L = 0.27 left a margin of only about 65 ps for losing the last edge at ff with SSTL_15, against about 140 ps on the extra-edge side | The block came too early at ff | Second block stage at L = 0.35, which brings both margins to about 90 ps or more. Note that the footer hold feeds back from out, so a blocked edge dips pulse_n to 1.12 V at ss at the end of the window (slave_in rises 23 mV) |

## 3. detector and tspc_div8

| Failure | Cause | Fix |
|---|---|---|
| The divider did not divide at ff (ref8 period 35 ns, then 57 ns) | Two series PMOS writing node x lost to the full keeper's NMOS at -40 C | The x keeper is a pull-down only, enabled while the clock is high |
| Divider and detector drew 239 uW against 150 uW | Long keepers loaded each sense node with 15 to 20 fF of gate, and the launch flops idled with D low so y toggled every cycle | Short clock-gated keepers and inverted launch logic so the flops idle with D high (108 uW) |
| Detector offset +29 to +43 ps | The TSPC sample flip-flop captures data arriving about 40 ps after its clock, which the replica cannot cancel | A symmetric NAND arbiter decides whether the latch or its replica rose first, and a flip-flop stores the answer (-0.8 to +6.0 ps) |
| The offset deck found no flip at ss | The first launch after power-up came 5 T early, so line pulses aligned to it missed later cycles | Calibration on the second and third launches, checked to be 8 T apart |
| The offset in place was -51 ps at tt and -60 ps at ss, against 0.2 and 6.0 ps in the offset deck | The launch drove a cell input and 10 fF of route while the replica drove a small dummy, so the sample reference ran 34 ps ahead of the launch at tt, and the lighter replica then switched the replica latch faster than line_out switched its own | The replica became a port, loaded in joist_analog by a coarse input on the same b7 and a matched route, the dummy latch input moved to launch, and both drivers grew to W = 3/1.5 so that their edges match line_out (offset in place +0.5 ps at tt and +1.0 ps at ss, development runs of bench loop) |
| The stopped-reference deck took 4 min 22 s | The reference source kept running behind an enable, forcing small time steps | The reference is built from pulse sources with pulse counts, so nothing moves while it is stopped (9 s) |
| A stop of the detector offset deck's bisection once its end trials do not bracket the flip did not stop it. Under the planted detector fault all twelve trials still ran | break inside an if block within repeat did not leave the loop in ngspice | Taken out. The deck runs every trial and then reports that the decision does not flip |

## 4. Model

| Failure | Cause | Fix |
|---|---|---|
| A freeze during the SAR restarted the search at once and the next edge used a stale decision | The restart was applied when the freeze arrived, not at the next ref8 edge as the controller does | Hold is set by the freeze, and restart or discard happens at the next ref8 falling edge |
| Range flags differed from the controller's | They were cleared only when the code stepped, while the controller recomputes them at every decision | Recomputed at every decision |
| The slave code moved later than the controller's | The model moved at more than 3/4 LSB, the controller at 6/8 LSB or more | At least 3/4 LSB |
| Model and detector disagreed on the offset sign | The detector deck prints the line delay beyond T at which the decision falls, the model adds its offset to the line | The bench negates the deck's figure, with a test |
| With the fine span trimmed, the cell weights taken one bit at a time put it at 0.938 of a coarse unit at ss, and the curve bench, with all fine bits on, at 0.923 | The fine loads do not add exactly, since with more of them on the node moves more slowly through its switch devices | Not mended. The model's line is the fit of single-bit weights, and the difference shows in model_agreement |

## 5. Mismatch and slave load

| Failure | Cause | Fix |
|---|---|---|
| Slave offset +32.5 ps at tt in the mismatch bench, +46.6 ps at 3 sigma against 30 ps | dcc_toggle loaded the slave with 8.8 um of gate (11.4 fF), far more than a master cell sees | A two-inverter input buffer in dcc_toggle with 1.26 um of gate (1.74 fF), offset +10.5 ps |
| A balanced input buffer added 103 ps to the toggle path at tt | The second inverter now charges the clock net and was sized for both edges | The buffer is skewed toward the rising capture edge (54 ps added) |
| Offset still +10.5 ps with the buffer | 5 fF routes on the slave's input and output against a master mean of 2.5 fF and 1.5 fF plus a quarter of the latch | The slave routes are held to the master mean (2.5 fF and 1.5 fF), offset -1.3 ps at tt nominal |
| Cell 4 of the master is 25 to 35 ps slower than cells 2 and 3 | The latch input, the dummy cell and 10 fF of route hang on line_out | None in the line, since the slave is matched to the mean of four |
| The dummy after line_out, the slave's load and the replica's load drew 89 fC (b7 = 0) to 274 fC (b7 = 1) on every rising edge, and the benches carried a whole coarse section as each cell's load | Every load that stood only for a cell input was a whole cell or coarse section, so each pulse crossed all its stages | cell_load holds the input devices of a cell, with the first-stage outputs loaded by the delayed tristate and tied next-stage gates. It draws 18.7 fC and 4.2 fC (load_match development deck), the cell delay moves by at most 0.04 ps over the 256 codes at tt, and the loop bench's analog power at tt falls from 2.16 to 1.83 mW (development runs) |

## 6. Closed loop and benches

| Failure | Cause | Fix |
|---|---|---|
| The closed loop on transistors did not finish in 60 minutes at tt (one core, 940 ns simulated) | About 2,100 BSIM4 devices at about 12 ms a Newton iteration and 270 iterations a nanosecond | The loop bench uses the specification's two runs, a fitted settling run and 25 reference cycles on transistors |
| Every deck with a transient inside .control ran twice under ngspice -b | Batch mode runs the last analysis again after the control block | The control blocks end with quit |
| ngspice crashed (signal 11) with two Verilated models in one run | Every vlnggen model carries the same class names and the same Verilator runtime | One development model holds the RTL and the behavioural blocks together |
| A behavioural line in d_cosim was 1 ns too long | d_cosim adds its default 1 ns delay to every output | The delay parameter is set on every d_cosim model |
| The curve bench failed from code 114 on | destroy all removed the vector that carried the next window, so every window stayed at 1.5 ns | The window passes through a variable into the const plot |
| The settling run and the model were one code apart after the step (33 % trajectory error) | The run steps the period at a fixed time, the model after lock had held, so their dither phases differed | The model steps after as many counter decisions as the run |
| The transistor line in place was 60 to 100 ps longer than the model at codes 24 to 31 | The model was four lone cells, while the line in place has the launch driver and the detector's load at its ends | The block runs measure the line in place at code 0 and the model adds the difference (35 ps at tt) |
| At code 30 (tt) the transistor detector decided "long", though the model put the line 60 ps short of T | The detector's offset in place is larger than its bench shows, because the bench drives line_out with a sharp edge while the line's last cell drives it slowly | The replica load of section 3; the correction check still uses codes four LSB outside the dither pair |
| The loop bench printed no slave_delay_ps at any corner in the clean-clone CI run of commit 394deac | The strobe path had moved into the subcircuit strobe_path, so the probes v(xjoist.slave_in) and v(xjoist.slave_out) named nodes that no longer existed, and signoff took the row as not measured | The probes name xjoist.xstrobe.slave_in and xjoist.xstrobe.slave_out |
| In the clean-clone CI run of commit 5a4e2e7 the loop bench at ff gave no figure, since its settling run did not hold lock before the period step. After the override to code 53 the code walked to 48 and then wandered between 48 and 50, and lock was never set | The fitted ff line at code 49 came out 2499.6 ps, so the behavioural line's edge fell 0.4 ps before the sample edge. The d_cosim Verilator shim, when a model output changes at an internal event less than its output delay before an input edge, evaluates that event with the new inputs already applied and returns early. In the record ref8 then stayed high for 30 ns (447.5 to 477.5 ns) and again later, and each stretched phase was taken as a late sample, which moves nothing and sets no lock. With the fitted offset 1 ps higher or 2 ps lower the same run locked at 457.6 ns. The 9 um pull-up only moved the fitted figures onto the coincidence | The behavioural line's edge stays inside the development model, and the model's line output carries only the external line, so every output edge follows an input edge. The run then locked at 457.6 ns |
| In the same run the model bench at ff passed signoff's 30-minute time-out | The curve bench now runs four ngspice parts for each corner, so about 17 processes shared the eight cores while the model bench's block runs went on | The model bench is given 60 minutes, as the loop bench is |
| CI took 74 to 95 minutes on eight cores | Transients ran on past their last measure, the line bench kept its code-0 line idle through the code-255 run, the detector trials ran from power-up to the third launch, the block decks of the model and loop benches ran one after another, and whole coarse sections stood for cell inputs | Every transient stops once its measured edge is through, the line bench runs one line at both codes, the detector trials read the second launch (the offset moves by −0.25 to −0.32 ps, one bisection step), the block decks run side by side, and cell_load replaced the idle loads. In single runs this took 9 to 64 % off each deck's CPU with the figures unchanged at their printed digits |
| A 10 ps maximum step in the curve bench ran about twice as fast as 5 ps | The transients are limited by the maximum step rather than by the truncation-error control. At 10 ps every carry step grew by 0.19 to 0.36 ps, and dnl_max at ss went from 0.779 to 0.797 LSB against 0.8 | The 5 ps step is kept |
| A curve taken in one transient a part, with the code stepped while the cell idles, read 10 to 15 ps long and fell by 2.4 ps from code 111 to 112 with 0.3 ns launch pulses, and with pulses longer than the cell read 3.2 to 4.9 ps short from the second code on (codes 97 to 112 at tt, development prototype) | A falling edge that enters before the rising edge has left couples into the taps, and floating stack nodes keep the last pulse: g3_1_mid of a disabled group sits at 0.055 V at the operating point and at 0.90 V after one pulse. It also took more than twice the simulated time | Not taken. The curve keeps one transient a code from the operating point, now launched at time zero and stopped at 0.6 of the supply, 6.2 % fewer Newton iterations at tt with every delay within 0.01 ps at tt, ss and ff (mux_stack_nodes in the pending list) |
| Three idle periods between strobe bursts in place of six took 10 % off the strobe bench's iterations | The first pulse after a shorter idle is less like a lone pulse, so jitter_pp fell from 13.79 to 13.17 ps at tt and from 21.07 to 20.60 ps at ss | Not taken, since it would make the jitter row easier to meet. Six idle periods stay |
| On a development branch, the transistor search for the dither pair found it 2 codes below the model at tt (26/27 against 28/29) and 5 codes below at ff (44/45 against 49/50) | The transistor decks stepped at most 50 ps, at which slave_delay also came out 13 to 25 ps long. The strobe's edges force shorter steps, which is the likely reason one code read differently with the strobe idle. The model's line is also a fit of lone cells corrected only at code 0 | The decks step at most 10 ps. The search then finds 27/28 at tt and 9/10 at ss, one code below the model, and 49/50 at ff, the model's own pair (loop bench, development runs) |
| On the same branch, the loop bench at ff stopped after 63 minutes without a figure | Code 45 read long with the strobe idle, as the search ran it, and short with the strobe running, as the final check ran it (50 ps step) | Every trial runs with the strobe on. The first search tries four codes around the model's pair side by side, and the pair is run again at its own slave code when that differs from the model's |
| The closed transistor loop did not finish in 99 minutes of CPU at tt or 115 at ss | A schedule of about 1.2 us, and the strobe source went on toggling the receiver after the gate closed | The period step comes after 22 decisions and the run ends 16 decisions later (979.5 ns), and the strobe source stops at the step. The runs took 93.4, 80.4 and 107.5 minutes of CPU at tt, ss and ff |
| An override released before 187 ns left the preset unapplied (behavioural loop, releases at 107 to 167 ns) | The release write replaced the pending override enable before the command handshake had sent it | run_loop.py takes releases from 187 ns only |
| The settling run on the transistor detector drew 45 warnings at tt that the Verilated model ran 0.1 to 34 ps ahead of the simulator | The line and divider stand-ins were timed processes in the Verilated model. A timed model cannot take back its steps when ngspice rejects a time step, and in lock the line edge falls within a few ps of a reference edge | The stand-ins are XSPICE gates: one buffer for the line's intrinsic delay, one weight buffer and bypass for each code bit, and a ripple count of three flip-flops for the divider, each gate at XSPICE's least delay of 1 ps, which is taken off. The Verilated model holds the RTL alone. The run at tt then gave no warning and the same figures (116.49 cycles, 0 %) |
| The transistor run's slave_delay came out about 13 ps long at tt (634.4 ps against 621.5 ps from the same deck at a 5 ps step) and 25 ps long at ff | The transistor deck ran at a 50 ps maximum step | The step is held to 10 ps (621.4 to 622.0 ps at tt, within 0.5 ps of the 5 ps run). The clean-clone CI run of commit c47e8d4 gives 621.7 ps at tt, 616.3 ps at ss and 624.7 ps at ff, against 634.4, 622.9 and 649.3 ps at 50 ps |

## 7. Logic and flow

| Failure | Cause | Fix |
|---|---|---|
| Relock took 39 of 40 cycles after a 120 ns gap | The freeze pulse was still high at the first ref8 edge after the reference returned, so two decisions were discarded | Only the first edge of a hold discards its decision |
| Single spurious ref8 edges during a hold stepped the code by 3 | The discard fix also stopped a new freeze, sent after a leaked edge, from discarding | Discard whenever the freeze carries the present activity count |
| Yosys rejected the hold flip-flop | Asynchronous set and reset on one flip-flop, which the slang front end does not take | Hold has no reset and clears on every ref8 edge |
| vlnggen made no joist_logic.so | It names its output after the first .v argument and skips .sv files | build.sh writes a joist_logic.v of include lines in the build folder |
| The reset test reported all 29 outputs unknown | rst_n set to 0 in its declaration makes no edge in Icarus | rst_n starts unknown and is driven low at 100 ps |
| Final timing of the flow ran without parasitics on 26 clock-tree buffers | The tree builder names its buffers after the clock port bit, and the SPEF written and read back loses those nets | A hook after clock tree synthesis replaces brackets in instance and net names |
| Hold -0.163 ns at the slow corner from phyupd_ack, with no buffer inserted | The flow's repair after global routing inserts no hold buffer while any setup path fails | A hook after global routing repairs hold with setup violations allowed |
| Setup -3.792 ns at the slow corner from decision to the averaging window | The next code, the window sum, the distance compare and the rounded average were all computed in the half ref8 cycle after the decision | The next state is computed for both decision values so the decision only selects, and the window and target update from the registered code one cycle later (setup +0.013 ns) |
| phyupd_req -0.101 ns against the reference clock at the slow corner | The request flop also fed the handshake logic, behind a ref8 tree of 158 sinks | A dedicated port flop, and the window stored as its newest code plus seven 2-bit steps (108 sinks) |
| phyupd_ack to slave_code -1.121 ns at the slow corner | Hold repair at the fast corner put delay cells on the input that setup at the slow corner could not afford | ack is sampled by one flop as an asynchronous level and the input is a false path, since the SoC holds ack until req moves |
| The line_end deck gave no figure at ss in a clean-clone run | Its run was cut from 40 ns to 24 ns, and at ss the first launch after 10 ns sets the line output after 24 ns | Back to 40 ns, which gave figures at tt, ss and ff in development runs |
| At ff the transistor run read decision 0 at both codes | The divider's first high phase after power-up lasts 18 ns at ff, so the second ref8 falling edge came before any settled decision | The decision is read on the third ref8 falling edge |
| The planted detector fault was not counted as caught when aimed at lock_400 | The model bench stops when the offset deck finds no flip, so lock_400 had no value instead of a failing one | The fault is aimed at the offset deck itself, which reports that the decision does not flip within 150 ps of T |
| The logic bench printed failures = 0 without running most of its cases | Icarus 13 took the first branch of a case statement on a string whatever its value, so one case ran eleven times, printed VVP ERROR for the others and went on | Cases are picked by string equality, and make logic fails on any vvp error line |
| The arbiter deck stopped with "timestep too small" at its end time | The end time fell between steps of the breakpoint grid | End time rounded up to a 10 ps grid |
| Logic power 0.924 mW at typical | The default clock tree used 22 clkbuf_16 for about 180 flip-flops | Tree built from clkbuf_4 and clkbuf_8 (0.818 mW). It is still above the plan's 0.30 mW, since the flip-flops' own clock power is about 0.39 mW |
| The ref8 late source latency at ss was optimistic | The divider's rise at ss is slower cold (879 ps) than hot (786 ps) | The late latency uses 879 ps from the divider delay deck |
| A reference stop of 70 to 120 ns whose first ref8 fall came on the same instant as the watchdog's freeze gave relock in 37 to 40 cycles | The freeze set hold one edge late, and the hold_taken flop then discarded the second decision after the return | Hold counts only while the freeze carries the present activity count (stop_race case, 31 cycles at most) |
| The stop_race case moved its freeze time from stop to stop | A bus clock restarted within its pending half period toggled on its old timing | The bench waits one bus period before it restarts the bus clock |
| A search restart as soon as lock dropped still took 136 cycles from a 2.5 to 4.0 ns reference step, and restarted on a 50 mV droop | A period step tells the loop nothing of its size until the code has walked | The restart was set at 16 LSB from the centre of the last lock, so a 10 % step and a droop still walk. Lock from the step within 128 cycles is a listed miss |
| flow/run.sh stopped on its 2 % check of the logic power | The new controller moved logic power from 0.818 to 0.841 mW | flow/logic_power.txt written again from the flow run |

## 8. Delay cell

The figures are from the slave_pulse deck on schematic netlists, with the slave between a fine section at code 0 and a dcc_toggle input plus a dummy cell.

| Failure | Cause | Fix |
|---|---|---|
| At ss, 550 ps pulses merged in the slave at codes 14, 31, 142 and 255, and at tt the in-burst rising delay at code 31 was 554 ps against 602 ps for a lone pulse | Every stage of the cell favoured the rising input edge. At code 31 (tt) the falling edge took 1087 ps against 605 ps for the rising one, so each pulse widened by about 480 ps. The largest share was the fine node, which rose through a 1.26 um PMOS against up to 15 switched loads (311 ps against 117 ps for its fall) and stood at 1.44 V instead of 1.80 V when the next pulse reached it | Fine node pull-up at 3.0 um. In the coarse muxes the weak data devices were widened (PMOS 3.5 um in groups 3 and 1, NMOS 2.2 um in groups 2 and 0) and every enable device was made 8 to 12 um. Burst delays at tt and ff are now within 12 ps of a lone pulse except at code 255 with 550 ps pulses (19 ps at tt), and the slave draws 544 uW in a burst at code 31 (tt) against 458 uW before |
| Doubling the weak data devices of the muxes alone added 95 ps to the rising delay at code 0 (tt) | Their gates load the cell input and every tap, which the rising edge must also charge | The enable devices next to the rails were widened instead, which loads only the stack node and brings the rising delay back below the old figure |
| With a 5.5 um fine pull-up, 250 ps pulses were lost at code 255 (tt) | The driving fine section no longer widened the pulse, and 240 ps pulses fade in the 30 stages of the coarse groups | Pull-up held at 3.0 um, where the narrowest burst pulse leaves code 255 at 66 ps (tt) |
| At ss with 550 ps pulses, the in-burst rising delay is 12 ps short at codes 14 and 31 and 33 to 50 ps short at codes 142 and 255, and 250 ps pulses are lost at codes 142 and 255 | At code 14 about 10 ps of the shortfall is the fine node fall, since the switched loads still settle late at ss. At code 255 about 40 ps comes from the 30 coarse group stages, which hold two or three pulses at once there | Open |
| Analog power at tt rose from 1.44 mW to 2.11 mW with the cell sized for strobe pulses, against 1.55 mW budgeted for the analog blocks | The slave carries 16 cell passes in 8 reference cycles against the master's 4, at about 420 fC a pass (coarse 258, fine 162) plus 48 fC in its load cell. The fine node takes 133 fC of a strobe edge, the largest share. No bypassed coarse group switches (its end stages swing at most 106 mV), but in each multiplexer one stack node of the disabled branch follows the tap, 52 fC an edge. Short-circuit charge is about 23 fC an edge. dcc_toggle and strobe_buffer drew 0.19 and 0.22 mW, of which 0.13 mW is the 100 fF load (strobe_power development deck, `signoff sim sim/power.toml strobe_power --corner tt`, code 28) | The load, dummy and replica cells were stopped after their first stage (1.83 mW), then the toggle's clock, complement, slave pass gate and output and the buffer's first two stages were narrowed (toggle 0.13 mW, buffer 0.18 mW). The loop bench then gives 1.72 mW at tt (development run). The slave is left as it is, since its charge is its own path's and the curve rows hold little margin. Open |
| At ff and 250 MHz the development strobe bench lost 40 pulses in bursts and saw 2 extra edges (slave near 1 ns) | The pulse from dcc_pulse for the falling edge was the narrowest at ff | Equal pulses for both edges from dcc_pulse; the sign-off strobe bench loses no pulse at ff and 250 MHz |
| A development cell with static multiplexers and hold devices ran a pulse in a burst up to 172 ps ahead of a lone one at tt (550 ps pulses), and 550 ps pulses merged at ss, −40 C | Its multiplexers were skewed for the launched edge, so their other edge took 190 to 400 ps and widened every pulse by 300 to 400 ps | Not taken. The product keeps the earlier cell until the weak edge is strengthened within the code-0 delay, which that cell already put at 2.2275 ns at ss |
| The same development cell raised the fine span to 0.87 to 0.98 of a coarse unit but left curve_dnl_high at +1.05 (tt), +1.26 (ss) and +0.88 LSB (ff) | At ss the group 0 carries taken with group 1 on (codes 47, 111, 175 and 239) depend on the branch that drives the tap before them, which single-code runs did not show. The tt figure was set by a first slot of the one-transient curve run that came out 8 ps slow | Not taken. The curve run gained an unmeasured first slot |
| The curve taken in one transient was off by up to 60 ps at code 255 | The default tolerances against a 50 ps largest step | reltol 1e-4 and trtol 1, which made the run about four times slower (23 to 25 minutes a corner), so no time was gained |
| The whole-curve DNL reached +3.6 to +4.7 LSB at the carries (CI run of commit 394deac) | With all fine bits on the fine section added 0.74 to 0.79 of a coarse unit against 15/16. The group ends also differed: at ff the carry into code bit 5 came 1.3 LSB above the carry into bit 4 and the carry into bit 6 2.1 LSB below it, since the multiplexers of groups 1 and 3 add 5 to 9 ps more than those of groups 0 and 2 (fit of the single-bit weights) and that share does not scale with the stages | Fine loads lengthened from 0.15 to 0.5 um, and the end-stage loads of groups 1, 2 and 3 set to 0.36, 0.71 and 0.56 um (from 0.6), chosen with the curve deck run at the carry codes only at tt, ss and ff. With the wider fine node pull-up of the next entry, the curve bench gives −0.71 to +0.13 LSB at tt, −0.06 to +0.78 LSB at ss and −0.73 to +0.67 LSB at ff |
| With those fine loads, a pulse inside a burst passed the slave at code 15 35.6 ps faster than a lone one at ss (21.3 ps before), and 10.3 ps faster at code 31 at tt (strobe bench) | The 3 um node pull-up could not recharge the fine node and its 15 loads between strobe pulses at ss. Before the next pulse the node reached 1.62 V and the loads 1.56 V, against 1.71 V after a long idle, so a burst pulse had less charge to remove. Wider transmission-gate PMOS devices made it worse (37.7 ps in a development probe of one cell) | Node pull-up widened to 9 um. The burst_history development deck (even 550 ps pulses every 1.25 ns) gives 4.6 ps at codes 14 and 15 at ss, and the strobe bench 16.6 ps at code 15 at ss. The code-0 delay of a cell rose by 35 ps at tt, 45 ps at ss and 27 ps at ff |
| With the 9 um fine node pull-up, 250 ps pulses are lost in the slave at codes 14, 31, 142 and 255 at ss, 1.71 V, −40 C and at ff, 1.71 V, 125 C (1 out for 10 in), where the earlier cell lost them at codes 142 and 255 at the cold point only (slave_pulse development deck) | The stronger pull-up shortens the cell's falling delay, so the cell narrows a rising pulse by 80 to 210 ps | Open. The 550 ps pulses pass at every code at both points, and dcc_pulse makes 555 to 587 ps at ss |

The next attempts removed the cell's memory of earlier pulses (burst history). They were run on development probe decks at ss, code 9, with 20 ns of idle before the lone pulse, against the earlier cell's 610 ps and 7.5 ps of burst history (schematic).

| Failure | Cause | Fix |
|---|---|---|
| Each branch as an inverter then a transmission gate (2 to 8 um) gave 0.1 to 1.9 ps of history but 726 to 938 ps of delay | The gate adds an RC stage and a swinging node per group, and wider gates add junction load | Not taken |
| One transmission gate per branch into a shared inverter gave 714 ps (2 um) and 798 ps (4 um) | As above | Not taken |
| Bypass enables moved next to the tap, with hold devices, gave 967 ps and 20.7 ps of history | The inner node of the enabled bypass follows the tap through the enable | Not taken |
| NAND and NOR gating of both branches gave 0.06 ps of history, but code 0 at 578 ps (+73 ps) and 12 % more charge | One more gate stage per group | Not taken |
| The delayed branch split off alone, untrimmed, moved the group weights by +38, +8.5, +32.6 and +0.4 ps at ss, and the group 0 carry by about 5 LSB | Only the off bypass branch still loads its tap | Weights trimmed again |
| Trimmed with no load on the coarse output, the fine span was 6 to 7 % larger with group 0 on, and curve DNL reached −0.99 LSB at ss and −2.15 LSB at tt (not monotonic) | The off bypass stack node slows the coarse output | A switched load on the coarse output while group 0 is bypassed |
| With that load behind a 2/4 um gate the curve met its rows at ss only (−0.84 LSB at tt, −1.07 LSB at ff, not monotonic) | Group 0's weight rose 3.2 % from ss to ff relative to group 3 | Load gate 0.42/0.84 um (1.3 % spread) and fine loads at L = 0.48. The cell then gives at most 0.62 ps of history at ss and curve DNL within −0.61 to +0.63 LSB at tt, ss and ff (curve deck of sim/dcdl.toml, one transient a code, schematic) |
| The reworked cell (at most 0.98 ps of history, curve rows met at tt, ss and ff in the curve bench) moved the lock at ss to 16/17, next to the 15 to 16 carry. In place the master line at ss read 2515.8 ps at code 15 and 2498.6 ps at code 16, so the loop had two crossings of T, the settling run locked on 14/15 while the transistors and the model held 16/17, and model_agreement reached 33.3 % at ss (clean-clone CI run of commit 0d9d3b4) | In place the fine weights are 18 % larger than a lone cell's at ss and the coarse weights 4 % larger (the loop bench's fit, fine gain 1.185 and coarse gain 1.038), so the fine span in place exceeds the coarse unit. The lone-cell benches drive the cell from a fine section at code 0, while in place each cell is driven by a cell on the same code. The in-place deck run again at a 2 ps step gave 2514.5 and 2495.7 ps, so the step back is no artefact of the 10 ps step | Not taken at first. The product kept the earlier cell, whose lock codes (27, 9 and 49) lay away from a carry, until the in-place fine span was held below the coarse unit (next table) |

The cell of commit f94d020 was taken again once the curve bench drove its cell as placed (the driver's fine section on the cell's own fine code). The attempts below were run with `signoff sim signoff/joist.toml curve` and the line_carry deck of sim/dcdl.toml (the master line in place at codes 15/16, 31/32 and 47/48, cell by cell), schematic.

| Failure | Cause | Fix |
|---|---|---|
| Driven as placed, the earlier cell (commit 5bc8b69) is not monotonic at any corner: the smallest step is −7.64, −6.15 and −3.94 ps and curve_dnl_low −1.96, −1.61 and −1.60 LSB at tt, ss and ff | The driver's fine section at code 0 gave the cell an input edge that it never sees in the line, so the fine weights in place were 11 % larger at ss than the bench measured | The curve bench drives its cell as placed |
| The cell of commit f94d020 with fine loads at L = 0.48 steps +14.8 ps in the first cell of the line and −31.6 ps in the last at the 15/16 carry at ss, so the line in place still reads 2515.8 ps at code 15 and 2498.6 ps at code 16 | The fine output stage passes the fine node's slow edge on to the next cell, so the fine span of each cell depends on what it drives, and the end cells (launch driver, detector load) differ from the inner ones by 15 to 30 ps | Two inverters (1.26/0.64 µm, then 2.0/1.0 µm) between the fine node and the output stage, after which all four cells step alike (+9.7 to +9.8 ps a cell at 15/16, ss) |
| Fine loads at L = 0.34 without the buffer put the fine span at 0.93 of a coarse unit at tt and ss but 0.87 at ff, and curve_dnl_high at ff at +1.285 LSB | Groups 0 and 2 weigh 1.5 to 3.8 % more than groups 1 and 3 at ff only, and with every ss carry held at 8 ps or more a fit of the fine and group scales leaves +1.13 LSB at best | Buffered fine output, fine loads at L = 0.43 and the group 1 load at L = 0.48 |
| Transmission gates at L = 0.3, the group 0 load gate at L = 0.3 with its capacitor at L = 1.6, data PMOS of groups 0 and 2 at 5 µm and the feet Mm0dne and Mm2dne at 12 µm moved the group weights by corner by at most 0.5 % | Each moves every corner alike | Not taken |

With the buffered fine output the cell gives a fine span in place of 0.932, 0.935 and 0.894 of a coarse unit at tt, ss and ff (the loop bench's in-place fit) and about 0.88 at ss, −40 C (line_carry), and at most 1.07 ps of burst history over the lock codes and their neighbours (burst_history deck). The cost is 93 ps more at code 0 at ss, which leaves master_span_short 38 ps of margin.

The next attempts held every coarse step d(16(c + 1)) − d(16c) near the mean coarse unit (d(240) − d(0))/15 at tt, ss and ff and at the two crossings, ss, 1.71 V, −40 C and ff, 1.71 V, 125 C. They were run with the ratio bench of sim/dcdl.toml and with development runs of the same curve deck at the sixteen codes 16c only, both on schematic netlists with the fine section from its schematic. At commit 2bf1ea4 the smallest step was 0.930 of a unit (7 to 8) at ff, 1.71 V, 125 C and 0.971 (5 to 6) at ss, 1.71 V, −40 C, so the curve stepped back 6.53 ps at the 7 to 8 carry at ff, 1.71 V, 125 C.

| Failure | Cause | Fix |
|---|---|---|
| At ff, 1.71 V, 125 C group 3 weighed 0.44 % less than 8 units and the 7 to 8 step was 0.930 of a unit (0.999 at tt). At ss, 1.71 V, −40 C group 0 weighed 1.5 % more than a unit (0.7 % less at tt) and the 5 to 6 step was 0.971 | The multiplexers drift against the NAND stages. From tt to ff, 1.71 V, 125 C a multiplexer with a rising output (groups 2 and 0) gains 0.03 to 0.06 of a unit and one with a falling output (groups 3 and 1) loses 0.03 to 0.04, and the bypass branches gain more than the delayed ones. The fine section's delay also differs between group 0 on and off, by 0.015 of a unit at tt, 0.030 at ff, 1.71 V, 125 C and 0.008 at ss, 1.71 V, −40 C (node timing at codes 112 and 128) | The rows below |
| Trimming the end-stage loads alone could not lift the smallest step above 0.982 of a unit at the five points (a linear program over the trims and the measured steps) | The end-stage loads move every point nearly alike (those of groups 3 and 1 within 0.1 % of the group weight) | Not taken alone |
| Moving group 3's end loads to its fifteenth stage sped its end node from 80 to 55 ps (20 to 80 %) but left the spread of the 7 to 8 step over the five points at 0.068 of a unit (0.069 before) | The slope at the multiplexer input does not set the drift | Not taken |
| Delayed-branch NMOS of group 3 at 1.6 um and of group 1 at 2.9 um and delayed-branch PMOS of group 2 at 5.6 um, with the loads trimmed again, gave steps of 0.983 to 1.054 of a unit and kept the fine span, but the 7 to 8 step still read 1.054 at ss against 0.986 at ff, 1.71 V, 125 C | These devices move both hot points alike, so the 0.068 spread stays. At ss the largest step would need a fine span of 0.942 of a unit for curve_dnl_high | Not taken |
| Development runs with wider data devices whose nrd and nrs were left at the old width's value gave group 0 1.5 % more weight and the 7 to 8 step 0.047 of a unit less at tt than the same schematic with nrd = nrs = 0.29/W | Not found. The mux data devices are sensitive to their diffusion squares in the models | Every trial carries nrd = nrs = 0.29/W, as the schematic does |
| The cell taken (next paragraph) lowers the fine span in place by 0.025 to 0.030 of a unit at every point, so curve_dnl_high reads 1.077 LSB at ss and 0.894 LSB at ff with the drawn fine section (fine span 0.896 and 0.921 of a unit, against 0.920 and about 0.948 before). At tt the curve gives −0.292 to +0.443 LSB (`signoff sim signoff/joist.toml curve` at each corner, commit 729ecd1) | The stronger group 0 delayed branch and the weaker load gate give the fine section a faster input edge in both states of group 0, and the fine span grows with a slower input edge | Open. The fine span must be set against this coarse section |
| The burst_history deck gives 0.23 to 0.77 ps of history at codes 6 to 9 and 22 to 25 at ss but 2.52 to 4.04 ps at codes 43 to 46 (`signoff sim sim/dcdl.toml burst_history --corner ss`, commit 729ecd1). The cell of commit 2bf1ea4 gives 3.91 ps at code 46 in the same deck | Not investigated. The coarse change adds 0.13 ps at code 46 | Open |
| A fixed load on the coarse output (L = 0.8 um, two gates) restored the fine span to 0.935 of a unit at tt | It slows the input edge of the fine section in both states | Not taken, since it adds 11.8 ps at code 0 at tt and 14.5 ps at ss to every cell |

The cell of commit 729ecd1 widens the delayed-branch PMOS of groups 0 and 2 to 5.0 and 5.4 um and the delayed-branch NMOS of group 1 to 3.2 um, and narrows the PMOS of the group 0 load gate to 0.42 um. The weights are trimmed on the timed end node of each group, with new loads on g0_endp and g2_endp (L = 0.41 and 0.44 um) and the group 1 end loads at L = 0.46 um. The next table gives the smallest and largest coarse step in units of the mean coarse unit and the ratio bench's figures before and after (`signoff sim sim/dcdl.toml ratio --corner C`, schematic, commits 2bf1ea4 and 729ecd1).

| Point | Steps before | Steps after | carry_step_min_ps before | carry_step_min_ps after | fine_ratio before | fine_ratio after |
|---|---|---|---|---|---|---|
| tt | 0.992 to 1.016 | 0.991 to 1.021 | 6.64 | 10.18 | 0.941 | 0.910 |
| ss | 0.981 to 1.027 | 0.994 to 1.017 | 15.28 | 22.39 | 0.883 | 0.855 |
| ff | 0.979 to 1.026 | 0.993 to 1.029 | 2.73 | 8.07 | 0.944 | 0.913 |
| ss, 1.71 V, −40 C | 0.971 to 1.016 | 0.993 to 1.024 | 15.27 | 23.66 | 0.875 | 0.849 |
| ff, 1.71 V, 125 C | 0.930 to 1.019 | 0.992 to 1.040 | −6.53 | 4.57 | 0.979 | 0.954 |

The code-0 delay of a cell rises by 3.6 ps at tt and 3.9 ps at ss (ratio bench), and with the drawn fine section master_span_short reads 2.2054 ns at ss and master_span_long 7.939 ns at ff (`signoff sim signoff/joist.toml line` at each corner, commit 729ecd1).

## 9. Local supply

The figures are from the development benches of sim/supply.toml (schematic). The proposal is described in doc/local_supply.md and its review in doc/design_review.rst, section 5.

| Failure | Cause | Fix |
|---|---|---|
| The rail fell 132 mV and the slave chain slowed by 100 ps in continuous reads at ss | The native follower carries no current when idle, so the rail sits at vdd, and under 0.45 mA its output resistance is about 120 Ω | Open. A bleed or ballast still leaves 38 mV between loads, so a closed-loop rail is needed |
| With 0.4 mA on the rail at ss and −40 C, code 0 of the master line took 3.0 ns | The follower's gate is at 0.879 of vdd and the native device needs about 0.28 V more there | Open. A rail with a dropout under 0.1 V |
| The line deck found an operating point with the rail at 0 V | A false solution after gmin stepping | A nodeset on the gate and the rail |

The supply-compensated cells of doc/ripple_proposal.md were tried first on the slave cell alone, with the development decks of sim/ripple.toml (schematic, ss, code 9, delay cell before its burst-history fix).

| Failure | Cause | Fix |
|---|---|---|
| With all fifteen fine loads on, the slave moved 0.74 ps/mV against 0.65 ps/mV at code 9 | The timed edge at the fine node falls from vdd, and over that swing every nfet_01v8 load stays in inversion, so it acts as a fixed capacitor | Compensation moved to the feet of the pull-down stacks |
| Enable and stack gates on RC-filtered levels cut the sensitivity by only 7 % | The enable devices are wide and do not set the current | Foot devices resized to set the current on the filtered bias bias_n |
| PMOS heads on a bias that follows vdd (three sizings) gave no gain in ps/mV and made the cell 120 to 250 ps slower | Not found | Dropped |
| With a long-channel reference diode bias_n fell to 0.79 V and code 0 of the starved line reached 2.53 ns at ss | Too little gate drive on the feet | Reference diode back at L = 0.15 |
| A 4 um foot made the fine stage 446 ps slow | Too little current for the fine node | 12 um foot with the data device at 4.4 um |
| The feed-forward amplifier's drain sat at 20 V at tt with a single 1 um res_xhigh_po_0p35 load, and at 0.05 V with m = 4 | The model's voltage term goes negative at high voltage, and m on the resistor instance was not taken as parallel legs | Four explicit 4 um legs |
| Coarse NAND feet of 3 um made the slave 222 ps slower at tt and 420 ps slower at ff, and over-compensated the path to +1.3 ps/mV at ff | The NAND feet set the coarse unit | 8 um feet |

The compensation stage of doc/ripple_proposal.md (two starved inverters after dcc_toggle on a fed-forward bias) met the following failures, on the development decks of sim/ripple.toml and sim/review2.toml and the strobe bench (schematic).

| Failure | Cause | Fix |
|---|---|---|
| A 2 µm first foot and a 4 µm second foot with a 4 µm second inverter gave stage delays of 299 and 138 ps at tt, and the path moved +1.38 and −0.06 ps/mV | The first inverter drove 8 µm of gate with half the foot | Second inverter at 3 µm |
| At ss, −40 C the path was over-compensated to +0.73 and +1.42 ps/mV | bias_comp carries only the two feet, so it took most of the drain ripple (gain 1.57), and the slow falling ramp gave strobe_buffer a positive sensitivity of its own | Larger divider capacitor in the first design, and a separate gain setting in the built one |
| With a 3.2 µm second foot the duty fell to 48.1 % at ss, −40 C | Unequal edges through the two feet | 2.8 µm in the first design |
| Over 30 mismatch samples at ss, −40 C the amplifier drain spanned 0.10 to 0.98 V and the duty fell to 40.5 % (review item R1) | One 0.5/0.15 µm reference diode set both the amplifier current and the foot bias, and the feet ran at low overdrive | Reference, amplifier and feet at L = 0.5 with the drain 0.3 to 0.5 V below vdd, duty 48.54 to 49.35 % over the same samples |
| A PMOS diode load put the amplifier drain at 0.24 to 0.37 V, in triode, and bias_comp stepped +4 mV for +20 mV of vdd | The diode's source-gate voltage plus the NMOS saturation voltage does not fit in 1.71 V | A resistor load dropping about 0.4 V, with the gate coupled to vdd |
| Load legs at l = 5.4 left jitter_pp at 34.08 ps at ss (ripple term 18.05 ps) | The feed-forward gain is lowest at 125 C | Legs at l = 6.2 (30.39 ps at ss with the earlier cell), which raised the cold figure from 19.29 to 28.18 ps |
| The strobe bench's jitter came out in whole picoseconds once the ripple ran 1.2 µs before the first burst | A measure keeps seven digits, so an absolute time past 1 µs resolves 1 ps | Burst edges timed from the start of their window |
| The feed-forward gain follows the xhigh_po resistance, and jitter_pp reaches 41.65 ps at ss_lowrc and 37.27 ps at ff_highrc (review item R2) | The reference current, and with it the gm/I of the amplifier and feet, follows the resistor | Open |

The like-device bias of doc/ripple_proposal.md (section 10) met the following failures, on the strobe bench of sim/like.toml (schematic, fine section from its schematic).

| Failure | Cause | Fix |
|---|---|---|
| With a mirror of four times the reference, jitter_pp was 70.77 ps at ss_lowrc, 61.07 ps across the lock pair, with a ripple term of 19.30 ps at the supply peak | The feet took about half the current of the built bias (about 27 µA at ss), so the stage was slow and its gm/I high, and bias_comp, a diode node of a few microamperes, did not recover from the feet's kick between edges (likely cause, not separated by a run) | Mirror of eight times the reference, which gave 27.01 ps at ss_lowrc with a ripple term of 5.17 ps |
| With k = 2 and a 6 × 6 µm divider capacitor (gain 1.60 to 1.78) the ripple term was 15.61 ps at ss, −40 C with the slowest phase at the supply trough, within 0.4 ps of the 16 ps budget | The path was under-compensated at every corner run (slowest phase at the trough at tt, ss, ff and ss, −40 C) | Divider capacitor removed and MSUB at 2.2 µm (gain 2.01 to 2.27), which gave 6.95 ps there |
| With the divider capacitor removed and MSUB at 2.2 µm (gain 2.01 to 2.27) jitter_pp was 38.69 ps at ss, 26.48 ps across the lock pair, with a ripple term of 6.89 ps at the supply peak and a code step of 10.04 ps | Over-compensation at ss. Why the lock pair exceeds the sum of its terms by 9.6 ps was not found | MSUB at 2 µm without the divider (gain 1.82 to 2.04), which gave 29.82 ps at ss with a ripple term of 3.20 ps |
| A fast +50 mV step at ss, 1.71 V, −40 C starved the stage, bias_comp averaged 0.578 V against 0.862 V and dqs_out had no edge from 9.85 to 40 ns (review finding F1, deck large_step, commit c560eb3) | MREF carried only 8.1 of the 26.6 µA on bias_comp, and MSUB's gate followed the step through CCOUPLE for about 0.24 µs, so MSUB took nearly all the current | MSUB on its own share leg with its excess mirrored back into bias_comp, so MREF keeps its own leg. bias_comp falls by at most 39.8 mV and no edge is lost at ±20, ±30 and ±50 mV (`signoff sim sim/like.toml large_step --corner ss_cold --at code=10 --at step=S`, commit 11c3c4c) |
| Steps of +20 and +30 mV at ss, 1.71 V, −40 C moved the path +27.6 and +121.5 ps against about −40 and −60 ps without the stage (review finding F2, deck large_step, commit c560eb3) | The foot current falls in proportion to a large share of itself, and the stage's delay follows its inverse | The same floor, which gives +19.8 and −2.1 ps. The V shape at ±20 mV (+19.8 and +18.7 ps) is open |
| The ratio k followed the device corner (2.285 at ss, −40 C against 2.131 at ff, 1.71 V, 125 C) (review finding F3) | MREF, MSUB and the feet were single devices of 1, 2, 7.8 and 9 µm | Every nfet_01v8 at L = 0.5 µm built from one 1 µm finger |
| Under sim/like.toml the step deck's plain path held the stage as well, so it gave no uncompensated reference (review finding F4) | The product strobe_path took in the stage when it was built, and the deck still ran it as the plain path | The deck runs sim/ripple/strobe_path_plain.spice, the path without the stage |
| The first sizing of the floor (own leg 3, share leg 13, return mirror of one finger each side) gave a bias gain of −1.37 at ss, −40 C and bias_comp at 0.924 V (`signoff sim sim/like.toml bias_gain --corner ss_cold`, a sizing that was not committed) | The return diode held its node at 0.25 V, so the NMOS of the return mirror was near triode and its current rose with vdd, and the legs gave MREF 14.6 µA | Return mirror of 4 to 5 fingers (node at 0.51 V) and legs of 2 and 8 fingers, which gave a gain of −2.04 there (same deck, commit 11c3c4c) |

## 10. Jitter row

The jitter row allows 35 ps peak to peak at 400 MHz with 20 mV of 10 MHz ripple. The attempts below are recorded with their figures (schematic). Each is a change of the design, and the bench of the later ones is the sign-off strobe bench on the placed path, which also steps the slave code across the carry nearest lock, so its figures are not comparable one for one with the first.

| Attempt | Change | Figure |
|---|---|---|
| 1 | The first loop's path: rx, dcc_pulse, a fine-section slave driver, slave, toggle and a three-stage buffer | 41.5 ps at tt, 49.7 ps at ss and 43.9 ps at ff (development strobe bench, commit c551540); 846 ps outside the slave and 1.44 ps/mV at ss |
| 2 | Slave driver folded into dcc_pulse with equal pulses for both edges, toggle and buffer resized | 49.0 ps at tt, 60.3 ps at ss and 42.5 ps at ff (sign-off strobe bench); 733 ps outside the slave and 1.31 ps/mV at ss (budget deck) |
| 3 | Master line and slave chain on a local native-follower rail (development) | The slave chain's ripple sensitivity fell from 0.72 to 0.12 ps/mV at ss, but the rail moved 132 mV with load and the master line missed master_span_short at ss and −40 C, so it was not built in |
| 4 | Fine span 0.92 to 0.97 of a coarse unit and the group ends trimmed, so the slave code step at the carry near lock is −0.9 to +2.7 ps for a lone edge | 15.9 ps at tt, 44.6 ps at ss and 19.4 ps at ff (strobe bench, `signoff sim signoff/joist.toml strobe` at each corner, schematic). At ss the lock sits at code 14 and the carry step is taken from code 15, where a burst pulse is 35.6 ps faster than a lone one |
| 5 | Fine node pull-up widened from 3 to 9 um, so the fine loads settle between strobe pulses | 13.8 ps at tt, 21.0 ps at ss and 18.0 ps at ff (strobe bench in the clean-clone CI run of commit 5a4e2e7, schematic). The lock at ss moved to code 9 and the step is still taken from code 15, where a burst pulse is 16.6 ps faster than a lone one |
| 6 (bench) | The bench stepped the slave across the carry nearest lock, which it never holds at 400 MHz, met each code with one supply extreme only (the milder order at tt and ss), and put the ripple peaks between bursts. It now steps across the lock pair and the nearest carry, with the ripple peaking mid-burst and the carry taken in both orders | 36.1 ps at tt, 49.6 ps at ss, 26.6 ps at ff and 63.0 ps at ss, 1.71 V, −40 C (`signoff sim signoff/joist.toml strobe` at each corner, schematic, commit fe14ca2). At a carry the two codes differ by about 1 ps in the slave's rising delay but by 2 to 15 ps at dqs_out, and which order is worse changes between corners. The cause of that difference was not found |
| 6b (bench) | The rested first burst carried the shorter code at the ripple peak, so the slowest edge met the highest supply and the measured total fell short of the sum of the terms (62.9 ps against 69.9 ps at ss, −40 C). It now carries the longer code at the trough | 36.9 ps at tt, 52.0 ps at ss, 28.6 ps at ff and 70.9 ps at ss, 1.71 V, −40 C (`signoff sim signoff/joist.toml strobe` at each corner, schematic, commit de88812) |
| 7 | Delay cell without burst history (section 8), not taken | 34.5 ps at tt, 40.9 ps at ss, 26.1 ps at ff and 52.5 ps at ss, 1.71 V, −40 C (same bench, commit 6e4731a). The burst history is −2.3 to +0.3 ps, so the ripple term (28.2 ps at ss, 47.2 ps at −40 C) and the code step (10.2 and 15.0 ps) are what remain |
| 8 | Compensation stage after dcc_toggle (doc/ripple_proposal.md) on the earlier delay cell | 14.26 ps at tt, 30.39 ps at ss, 12.26 ps at ff and 28.18 ps at ss, 1.71 V, −40 C (same bench, commit ce0a484). Every row met, but that cell is not monotonic in place (section 8) |
| 9 | The stage with the buffered delay cell without burst history (section 8) | 11.31 ps at tt, 23.34 ps at ss and 41.00 ps at ss, 1.71 V, −40 C (same bench, commit 972988f). At −40 C the lock pair gives 12.5 ps, but the carry pair 15/16 steps 20.2 ps, since the fine span in place is about 0.88 of a coarse unit there |
| 10 | Fine loads lengthened from L = 0.43 to 0.45 and 0.46 on top of attempt 9 | 38.91 and 38.02 ps at ss, 1.71 V, −40 C, the carry step falling only to 19.1 ps, while curve_dnl_low at ss fell from −0.41 to −0.55 and −0.62 LSB (`signoff sim signoff/joist.toml curve --corner ss`). Not taken |
| 11 (bench) | The bench took its ripple term from a step of the rails held inside the stage's coupling time and met the bursts at the supply's peak and trough. That sees the stage's static gain but not its phase, and with the stage the slowest phase moves off the supply trough (90 degrees at tt, 135 degrees at ff, the supply peak at ss, −40 C). The bench now samples the path over one settled ripple period and puts the bursts at the slowest phase it finds | 16.27 ps at tt, 23.34 ps at ss, 25.57 ps at ff and 41.38 ps at ss, 1.71 V, −40 C (`signoff sim signoff/joist.toml strobe` at each corner, commit f279ffc), against 11.31, 23.34, 22.87 and 41.00 ps on the bench before. Across the lock pair at ss, −40 C it is 32.02 ps against 12.54 ps, and the ripple term 14.75 ps against 0.90 ps |

After attempt 5 the row was met at every corner on the bench of that time, which attempt 6 showed to be wrong. The compensation stage of attempt 8 cuts the ripple term to 5.6 to 14.8 ps on the settled sine (attempt 11), and with the delay cell of attempt 9 jitter_pp is met at tt, ss and ff. jitter_pp_cold is missed at −40 C, where the stage over-compensates and the fine span in place falls to about 0.88 of a coarse unit, so the carry step is two fine steps. Lengthening every fine load moves the span at every corner alike (attempt 10), so the span at −40 C can only be raised by a fine weight that grows against the coarse one as the temperature falls.

## 11. Drawn fine section

The fine section is drawn by `mag/fine_delay.tcl` as one row between a vss rail and a vdd rail. The figures are from `signoff run` of `signoff/fine_delay.toml` with `--only drawn` (Magic's extraction, capacitance only) and from `signoff sim signoff/joist.toml curve` and `line` with the extracted section in every cell.

| Failure | Cause | Fix |
|---|---|---|
| The first script gave 220 errors in Magic's rules: li.5 at the ends of every contact row and at single contacts, a poly notch beside the f1 input contact, a poly contact 0.195 um from the always-off pull-up's pdiff, and pdiff enclosure under 0.04 um at the ends of contact rows | Contact rows ended flush with their li, a contact pad 0.03 um above a gate line left a notch, licon.9 asks 0.235 um to P-diffusion, and the row count left 0.035 um at each end | Contact rows run their li 0.08 um past the end contacts and keep 0.125 um of diffusion, single contacts get 0.33 um pads, the notch is filled, and the tie contact moved to 0.235 um. Zero errors in both decks and an LVS match from then on |
| The code tracks at 0.70 to 0.75 um put their contact li 0.105 um from the vss rail's li | The li of a stacked contact runs 0.165 um past its centre | Tracks at 0.82, 1.26, 1.70 and 2.14 um |
| Extracted, the fine span fell to 0.66, 0.73 and 0.73 of a coarse unit at ff, tt and ss (0.894 to 0.935 on the schematic), and curve_dnl_high reached +3.55 to +4.62 LSB | The schematic carried 1 fF to ground on each load net. Drawn, a load net has 0.77 fF, of which 0.18 fF is to the node itself and does not load it, and the transmission gate shares its diffusion with the discharge device, so the load junctions are a third smaller | Gate capacitor W from 0.42 to 1.26 um, drawn as three fingers along each slice's strip, which raises the row by 1.42 um |
| The node carried 9.9 fF of wiring against the 1 fF estimated, the code-0 delay of a cell rose by 13.7 ps at ss, and master_span_short read 2.270 ns at ss against 2.25 | The node wire crosses the whole row (41 um), and most of its capacitance is fringe to the substrate and the n-well, so narrowing the wire from 0.23 to 0.14 um and moving the f3 track away took it only to 8.75 fF | Pull-down stack widened from 2.2 to 2.84 um, which gives 2.192 ns at ss |
| With three fingers and a 2.6 um stack the fine span was 1.049, 1.003 and 1.027 of a coarse unit at tt, ss and ff, and the curve was not monotonic (−6.95 ps at tt) | A wider capacitor behind the same gates adds less than in proportion, which the development deck's estimate did not show | Stack at 2.8 um, which gave 0.980 at tt but curve_dnl_low −0.85 LSB at ff, where one coarse unit was 0.99 of the fine span, then 2.84 um |

| With the drawn section jitter_pp at ss rose from 23.34 to 30.25 ps and jitter_pp_cold from 41.38 to 48.86 ps, both on the carry pair 15/16 (`signoff sim signoff/joist.toml strobe --corner ss`, commit 348067d) | Drawn, the fine span is 0.920 of a coarse unit at ss and 0.967 at tt, where the schematic gave 0.935 and 0.932, so the slave steps further at the carry at ss and further again at −40 C. Every size tried (stack 2.6 to 2.84 um, capacitor W 0.42 to 1.68 um and L 0.43 to 0.7 um in the development deck) moves the span at every corner alike, and ff already sets curve_dnl_low at −0.66 LSB | Open. jitter_pp is met at every corner, and jitter_pp_cold stays in `signoff/pending` |

With the pull-down stack at 2.84 um the fine span is 0.967, 0.920 and 0.948 of a coarse unit at tt, ss and ff, averaged over the sixteen coarse settings of the curve (0.959 to 0.973, 0.899 to 0.941 and 0.933 to 0.978 setting by setting), and the curve rows are met at every corner. The node's wiring is still the largest of its loads after the fifteen transmission gates.

The fine weight against the coarse unit was then searched again on the schematic, with the drawn section's wiring added to a copy of its netlist (8.75 fF on the node and 1.2 fF on each load net, `make fine-wires`). The next table gives the fine ratio at the five corners of sim/corners.toml as the mean over the sixteen coarse settings, with the lowest and highest setting in parentheses and then the shortest carry step. Each row is a ratio run (`signoff sim sim/fine_wires.toml ratio --corner C`, or its equivalent with the arrangement netlisted in place of the section) on the coarse section of commit 2bf1ea4. Widths are in um, and every load keeps L = 0.43.

| Arrangement | tt | ss | ff | ss, −40 C | ff, 1.71 V, 125 C | Cause of the spread | Taken |
|---|---|---|---|---|---|---|---|
| Section of commit 2bf1ea4: stack 2.84/2.84, gates 0.42, loads 1.26/0.43, first buffer 1.26/0.64 | 0.987 (0.986 to 0.988), +0.4 ps | 0.936 (0.932 to 0.941), +6.6 ps | 0.999 (0.996 to 1.001), −3.3 ps | 0.916 (0.913 to 0.918), +7.9 ps | 1.049 (1.048 to 1.050), −15.4 ps | The gates' on-resistance near mid-swing shields the loads most at ss and least at ff | Starting point |
| Gates replaced by ideal switches (diagnostic) | 1.306 (1.303 to 1.308), −39.3 ps | 1.354 (1.352 to 1.355), −59.3 ps | 1.218 (1.212 to 1.224), −25.5 ps | 1.159 (1.157 to 1.161), −31.0 ps | 1.307 (1.303 to 1.311), −46.3 ps | Unshielded, the span follows temperature, 0.89 of its tt value at ss, −40 C | Diagnostic only |
| Gates at 0.84 | 1.406 (1.397 to 1.415), −52.1 ps | 1.429 (1.418 to 1.440), −71.8 ps | 1.343 (1.336 to 1.349), −38.7 ps | 1.345 (1.331 to 1.360), −62.5 ps | 1.398 (1.391 to 1.404), −57.7 ps | Less shielding turns the process spread round, and the gates' own capacitance raises the span | No |
| Low-Vt gates, nfet_01v8_lvt 0.42/0.15 and pfet_01v8_lvt 0.84/0.35 | 1.656 (1.646 to 1.665), −83.8 ps | 1.621 (1.611 to 1.632), −102.3 ps | 1.588 (1.581 to 1.594), −63.8 ps | 1.489 (1.474 to 1.504), −85.7 ps | 1.641 (1.635 to 1.647), −87.0 ps | Less shielding and more gate capacitance, with ss, −40 C at 0.90 of tt | No |
| First buffer at 2.52/0.42 (higher threshold) | 0.811 (0.810 to 0.812), +22.6 ps | 0.788 (0.785 to 0.791), +30.3 ps | 0.812 (0.807 to 0.817), +16.0 ps | 0.721 (0.720 to 0.721), +40.1 ps | 0.844 (0.842 to 0.846), +9.4 ps | Shorter timed swing, ss, −40 C at 0.89 of tt | No |
| First buffer at 0.42/1.26 (lower threshold) | 1.432 (1.427 to 1.437), −55.4 ps | 1.464 (1.457 to 1.471), −77.6 ps | 1.343 (1.340 to 1.345), −38.7 ps | 1.296 (1.289 to 1.303), −54.8 ps | 1.491 (1.486 to 1.496), −69.0 ps | Longer timed swing, less shielded, cold low | No |
| One pull-down device 1.6 | 1.095 (1.087 to 1.103), −13.3 ps | 1.006 (0.997 to 1.016), −4.9 ps | 1.155 (1.149 to 1.161), −19.6 ps | 1.016 (1.003 to 1.028), −8.4 ps | 1.122 (1.117 to 1.127), −24.6 ps | The single device turns the temperature spread round (cold above hot), process spread stays | Not alone |
| One pull-down device 1.6, gates 0.84 | 1.543 (1.528 to 1.557), −69.7 ps | 1.521 (1.507 to 1.536), −86.9 ps | 1.532 (1.519 to 1.544), −58.6 ps | 1.491 (1.469 to 1.514), −86.5 ps | 1.481 (1.471 to 1.491), −68.3 ps | Spread 4.2 %, span far above the band | No |
| One pull-down device 1.6, gates 0.63 | 1.367 (1.355 to 1.380), −47.5 ps | 1.330 (1.316 to 1.343), −56.4 ps | 1.381 (1.370 to 1.391), −42.9 ps | 1.343 (1.323 to 1.363), −62.1 ps | 1.330 (1.322 to 1.338), −49.9 ps | Spread 3.8 %, the 1.71 V points lowest | No |
| One pull-down device 1.6, gates 0.84, loads W 0.74 | 1.272 (1.260 to 1.284), −35.7 ps | 1.266 (1.254 to 1.279), −46.3 ps | 1.243 (1.233 to 1.252), −28.9 ps | 1.209 (1.190 to 1.228), −40.0 ps | 1.214 (1.206 to 1.222), −36.0 ps | Smaller loads are shielded less, so cold falls again (5.2 %) | No |
| One pull-down device 2.4, gates 0.63 | 0.947 (0.947 to 0.948), +5.5 ps | 0.907 (0.905 to 0.910), +11.1 ps | 0.964 (0.961 to 0.968), +0.4 ps | 0.916 (0.911 to 0.921), +8.6 ps | 0.920 (0.917 to 0.922), +0.2 ps | A stronger driver shields the loads more at ss (6.2 %) | No |
| One pull-down device 2.8, gates 0.84 | 0.949 (0.948 to 0.951), +5.5 ps | 0.920 (0.919 to 0.922), +9.2 ps | 0.948 (0.943 to 0.952), +2.2 ps | 0.896 (0.892 to 0.899), +12.0 ps | 0.908 (0.905 to 0.912), +1.7 ps | The 1.71 V points low (5.9 %) | No |
| One pull-down device 2.8, low-Vt gates 0.42 (PMOS at L 0.35) | 0.886 (0.879 to 0.893), +13.7 ps | 0.736 (0.729 to 0.742), +38.7 ps | 0.935 (0.926 to 0.944), +3.7 ps | 0.824 (0.821 to 0.828), +24.1 ps | 0.833 (0.824 to 0.841), +11.1 ps | The long low-Vt PMOS shields strongly at ss | No |
| One pull-down device 4.8 at L 0.3, gates 0.63 | 0.765 (0.756 to 0.773), +29.0 ps | 0.729 (0.723 to 0.736), +40.5 ps | 0.775 (0.764 to 0.786), +20.8 ps | 0.678 (0.670 to 0.686), +48.8 ps | 0.816 (0.809 to 0.823), +13.4 ps | The longer pull-down follows mobility, hot high (20 %) | No |
| One pull-down device 1.6, gates 0.63, first buffer 2.52/0.42 | 1.160 (1.149 to 1.171), −21.4 ps | 1.131 (1.119 to 1.143), −24.7 ps | 1.172 (1.164 to 1.180), −21.4 ps | 1.175 (1.156 to 1.193), −34.2 ps | 1.102 (1.096 to 1.108), −22.3 ps | The high threshold turns temperature round with one device, hot now low | No |
| One pull-down device 1.6, gates 0.63, loads W 0.5, first buffer 1.6/0.5 | 0.957 (0.950 to 0.965), +3.8 ps | 0.937 (0.929 to 0.946), +5.8 ps | 0.940 (0.936 to 0.945), +2.3 ps | 0.933 (0.919 to 0.947), +5.2 ps | 0.901 (0.897 to 0.904), +1.9 ps | ff, 1.71 V, 125 C low (6.2 %) | No |
| Stack 2.2/4.4, gates 0.63, loads W 0.5, first buffer 1.6/0.5 | 0.896 (0.891 to 0.900), +11.6 ps | 0.884 (0.878 to 0.890), +14.5 ps | 0.843 (0.842 to 0.843), +12.6 ps | 0.868 (0.859 to 0.877), +15.9 ps | 0.872 (0.870 to 0.873), +5.7 ps | The stack raises the hot points and lowers ff (6.3 %) | No |
| Stack 1.9/6.0, gates 0.63, loads W 0.5, first buffer 1.6/0.5 | 0.943 (0.937 to 0.950), +5.6 ps | 0.929 (0.921 to 0.937), +7.2 ps | 0.901 (0.898 to 0.904), +6.4 ps | 0.915 (0.903 to 0.927), +8.2 ps | 0.915 (0.912 to 0.919), +0.2 ps | Spread 4.7 %, ff lowest | No |
| Stack 1.9/6.0, gates 0.5, loads W 0.5, first buffer 1.6/0.5 | 0.841 (0.837 to 0.845), +18.4 ps | 0.813 (0.807 to 0.819), +25.7 ps | 0.810 (0.809 to 0.811), +15.8 ps | 0.817 (0.808 to 0.825), +24.3 ps | 0.825 (0.823 to 0.826), +11.2 ps | The four corners within 1.8 %, tt 3.9 % above the lowest | No, span 0.84 |
| Stack 1.9/6.0, gates 0.84 NMOS and 0.42 PMOS, loads W 0.5, first buffer 1.6/0.5 | 0.916 (0.911 to 0.921), +8.9 ps | 0.863 (0.856 to 0.870), +17.7 ps | 0.890 (0.887 to 0.892), +7.5 ps | 0.929 (0.917 to 0.941), +5.8 ps | 0.854 (0.851 to 0.856), +7.7 ps | A narrow PMOS raises cold and lowers the hot points (8.9 %) | No |
| Stack 1.9/6.0, gates 0.5, loads W 0.82, first buffer 1.6/0.5 | 0.966 (0.960 to 0.972), +2.8 ps | 0.928 (0.921 to 0.936), +7.4 ps | 0.943 (0.941 to 0.945), +2.1 ps | 0.945 (0.934 to 0.956), +3.2 ps | 0.960 (0.957 to 0.963), −5.0 ps | Spread 4.0 %, ss lowest | First commit, replaced |
| Stack 1.9/6.0, gates 0.56, loads W 0.76, first buffer 1.6/0.5 | 0.997 (0.990 to 1.003), −1.1 ps | 0.970 (0.962 to 0.979), +0.8 ps | 0.972 (0.970 to 0.975), −0.9 ps | 0.979 (0.967 to 0.991), −2.3 ps | 0.986 (0.983 to 0.990), −8.2 ps | Spread 2.8 %, above the band | No |
| Stack 1.9/6.0, gates 0.56, loads W 0.67, first buffer 1.6/0.5 | 0.960 (0.954 to 0.966), +3.5 ps | 0.935 (0.928 to 0.943), +6.3 ps | 0.933 (0.930 to 0.935), +3.2 ps | 0.940 (0.928 to 0.951), +4.2 ps | 0.947 (0.944 to 0.950), −3.5 ps | Spread 3.0 % | No |
| Stack 1.9/6.0, gates 0.56, loads W 0.68, first buffer 1.6/0.5 | 0.964 (0.958 to 0.971), +3.0 ps | 0.939 (0.931 to 0.947), +5.7 ps | 0.937 (0.935 to 0.939), +2.8 ps | 0.944 (0.932 to 0.956), +3.4 ps | 0.951 (0.948 to 0.954), −4.0 ps | Spread 2.9 %, tt highest, ff lowest | Taken |

No arrangement tried holds the span within less than 2.8 % over the five corners, and tt is the highest point in every arrangement near the band, so the band of 0.93 to 0.97 is met with about 0.7 % to spare at each end. Two levers set the spread. The gate width sets the process term, since narrow gates shield the loads more at ss and wide gates less, and a wide foot in the pull-down stack with the higher first-buffer threshold cancels most of the temperature term. The stack of 1.9/6.0 um, gates of 0.56 um, loads of W 0.68 um and a first buffer of 1.6/0.5 um were built into the schematic. With the estimated wiring its curve bench gives the figures of the next table (`signoff sim sim/fine_wires.toml curve --corner C`, schematic, commit f114662).

| Corner | fine_ratio (settings) | carry_step_min_ps | min_step_ps | fine_dnl, LSB | curve_dnl, LSB |
|---|---|---|---|---|---|
| tt | 0.964 (0.958 to 0.971) | +2.97 | +2.97 | −0.092 to +0.154 | −0.625 to +0.193 |
| ss | 0.939 (0.931 to 0.947) | +5.69 | +5.69 | −0.085 to +0.188 | −0.431 to +0.281 |
| ff | 0.937 (0.935 to 0.939) | +2.75 | +2.75 | −0.093 to +0.130 | −0.576 to +0.335 |
| ss, −40 C | 0.944 (0.932 to 0.956) | +3.42 | +3.42 | −0.103 to +0.099 | −0.671 to +0.217 |
| ff, 1.71 V, 125 C | 0.951 (0.948 to 0.954) | −3.99 | −3.99 | −0.084 to +0.106 | −1.524 to +0.125 |

The master line at ss gives master_span_short 2.146 ns with the estimated wiring, against 2.145 ns for the section of commit 2bf1ea4 (`signoff sim sim/fine_wires.toml line --corner ss`, schematic). The node and loads still recharge between strobe pulses. The burst_history deck at the lock codes and their neighbours gives 0.05 to 2.01 ps at ss and 0.06 to 2.75 ps at ss, −40 C, the largest at codes 43 to 46, against 0.90 to 8.45 ps at ss for the section of commit 2bf1ea4 with the same wiring. The failures that remain with this arrangement are given in the next table (`signoff sim sim/fine_wires.toml fine_edges` and `curve`, schematic with the estimated wiring).

| Failure | Cause | Fix |
|---|---|---|
| Across the fine codes of coarse setting 0 the cell's rising minus falling delay grows by 73.3 ps at tt, 90.6 ps at ss and 101.2 ps at ss, −40 C (96.4 and 99.2 ps at ss and ss, −40 C with the section of commit 2bf1ea4), so each cell narrows the slave's pulses by that much at code 15 and by 39 to 50 ps at the lock codes of ss and ss, −40 C | The falling span is set by the 9 um pull-up and is 61 ps against a rising span of 152 ps at ss | Open. Equal spans need a pull-up about three times weaker, which would no longer recharge the node and loads between strobe pulses |
| At ff, 1.71 V, 125 C the curve steps back by 3.99 ps at a carry, and curve_dnl reaches −1.524 LSB | The span is 0.951 of a coarse unit there, so that carry is short in the coarse section | Open, in the coarse section |

The section was then redrawn so that its source rows reach the rails in metal1, and drawn again to the sizes of commit f114662 (gates of 0.56 um, loads of W 0.68 um, a pull-down of 1.9 um on in over a 6.0 um foot). The failures of that work are listed in the next table. Their delays are from the fine bench at tt (`signoff sim sim/rcx.toml fine --corner tt`, with resistance and with `-D extraction=c`) on the earlier sizes, except where a row names another run.

| Failure | Cause | Fix |
|---|---|---|
| The first redrawing, with metal1 over every contact row of the driver and the buffers, a metal2 line taking in to the far ends of the input gates and the buffer inputs contacted at both gates, was slower than the first drawing. The code-0 delay was 228.4/186.7 ps (rise/fall) capacitance only and 254.0/207.5 ps with resistance, against 200.4/163.5 and 241.0/202.4 ps | The added metal raised the wiring capacitance more than it cut resistance. The node went from 8.75 to 11.60 fF, in from 0.86 to 2.54 fF (0.65 fF of it to the node), and node_a and node_b by 1.15 and 1.38 fF | Metal1 only on the source rows and the supply paths, the node and the stage inputs contacted as before, and the links in metal1. This gave 205.8/167.8 ps capacitance only and 235.2/193.6 ps with resistance (commit 986a2d8) |
| Taking in to the far ends of the pull-up gates in metal2 over the vdd plate, with each buffer input contacted at both gates and joined in li, gave 213.4/174.0 ps and 239.8/194.7 ps | The route put 1.45 fF more on in, which cost more than the lower gate resistance saved. Metal1 over the capacitors' vss sides changed nothing (235.3 ps) | Both dropped. The input poly is contacted at its near end only, beside the stack and between the two pull-up gates, so the review's contacts at both ends are not drawn |
| With resistance the code-0 delay stayed 29 ps above the capacitance-only figure at tt, master_span_short read 2.345 ns at ss and fine_ratio 1.046 at tt, with a carry step of −7.16 ps (line and ratio benches of `sim/rcx.toml`, commit 986a2d8) | Shorting the resistors of one net at a time in the extracted netlist took 8.4 ps off the rising delay for vss, 6.2 ps for vdd, 5.1 ps for in and 2.5 to 3.2 ps each for node, node_a and node_b. Most of it is the resistance of the diffusion contacts and of the stages' gate poly, which the schematic does not hold | Open. With the sizes of commit f114662 master_span_short reads 2.317 ns at ss with resistance, and fine_ratio is 0.822 to 0.865 (README section 4, commit da22f6f) |
| The strip that widens from the 0.42 um discharge device to the 0.56 um nmos half broke poly.7 | The widened part held only 0.14 um of diffusion below the nmos gate, against 0.25 um | The strip widens 0.075 um above the discharge gate, and every row from the nmos gate up moves 0.045 um higher |
| Drawn with low-threshold transmission gates (tg_flavour set to lvt), the row gave 30 errors in Magic's rules | The discharge gate lies 0.28 um from the nmos half, against 0.415 um between a low-threshold device and a standard one (lvtn.3b), and a low-threshold pmos needs L of at least 0.35 um | Open. The sizes of commit f114662 keep standard devices |

The redrawn section was then simulated from its own extraction with the coarse section of commit 729ecd1, and its span fell well below the schematic's. The loads were widened on the drawn section alone. The next table gives the fine ratio over the sixteen coarse settings and the shortest carry at each corner (ratio bench of `sim/rcx.toml` with `-D extraction=c`, capacitance only, development runs with the cells of commit c196758 but for the load width).

| Loads | tt | ss | ff | ss, −40 C | ff, 1.71 V, 125 C | Taken |
|---|---|---|---|---|---|---|
| W 0.68 (commit da22f6f) | 0.826, +20.5 ps | 0.822, +27.8 ps | 0.782, +21.4 ps | 0.764, +38.3 ps | 0.819, +20.8 ps | No |
| W 0.88 | 0.923, +8.0 ps | 0.912, +13.2 ps | 0.881, +11.0 ps | 0.865, +21.4 ps | 0.916, +8.9 ps | No |
| W 0.96 | 0.960, +3.3 ps | 0.946, +7.6 ps | 0.919, +7.0 ps | 0.905, +14.7 ps | 0.954, +4.3 ps | No |
| W 0.98 | 0.969, +2.1 ps | 0.955, +6.2 ps | 0.929, +5.9 ps | 0.915, +13.0 ps | 0.963, +3.1 ps | Yes |

| Failure | Cause | Fix |
|---|---|---|
| Extracted, the section of commit f114662 gave a fine ratio of 0.764 to 0.826 against 0.937 to 0.964 on the schematic with the estimated wiring | A drawn load net carries 0.76 fF against the 1.2 fF estimated, and the transmission gates share their diffusion with the discharge device, so the load junctions are smaller than the schematic's rule gives. About a third of the switched charge in the estimate was wiring | Loads widened to W 0.98 on the drawn section. The spread over the five corners is then 5.4 %, against 2.9 % on the schematic, since the smaller share of linear wiring leaves ss, −40 C lowest |
| With the loads at W 0.96 curve_dnl_high read +0.860 LSB at ff (`signoff run signoff/joist.toml`, development run of commit 93f447c, stopped after the curve, line and mismatch benches) | The fine ratio at ff, 0.919, is the lowest of the signed-off corners, and group 2's step there is 1.029 of the mean unit, so that carry is 11.4 ps against an LSB of 6.5 ps | W 0.98, which puts the carries at −0.738 LSB at tt and +0.704 LSB at ff (from the ratio bench's delays) |
| At ss, 1.71 V, −40 C the curve gives curve_dnl_high +0.849 LSB (`signoff sim signoff/joist.toml curve --corner ss --at temp=-40`, commit 40973ad) | The fine ratio there is 0.915, so the carries are up to 19.2 ps against an LSB of 10.4 ps | Open (pending curve_crossing_dnl). The curve is monotonic there (9.52 ps). With coarse group 2 of commit bf4998a it reads +0.790 LSB there, with the code bits from ideal sources (section 12) |

## 12. Slave code steps with the strobe idle

The figures are from the idle bench (`signoff sim signoff/joist.toml idle --corner C`, with `--at temp=-40` at ss and `--at temp=125` at ff), which steps the slave code through kit buffers with dqs_gate low and the pad held low, and from a development deck that times one cell at eight codes, driven as in the curve bench (schematic coarse section, fine section from its schematic). The pulse widths were read from the bench's first version of 24 steps on commit 97903a9, and the 21-step bench gives 14 edges at ss on that commit.

| Failure | Cause | Fix |
|---|---|---|
| A slave step that sets code bit 6 put a full-swing pulse on dqs_out with no strobe at the pad. The pulse was 600 and 580 ps wide at tt for 63 to 64 and 128 to 72, 780 and 760 ps at ss, 460 and 440 ps at ff, 850 and 830 ps at ss, 1.71 V, −40 C and 470 and 460 ps at ff, 1.89 V, 125 C. Every step of the bench that sets bit 6 gave one pulse, and no other step did | Group 2 takes tap3, which rests high while the strobe is idle, but the group was switched off at its first stage, so an off group rested in the state of a low input. When c2 rose, the end NAND g2_endp fell at once and its branch drove tap2 high until the chain turned over about 0.45 ns later at tt. dcc_toggle passes the pulse, since with dqs_gate low its reset holds only its feedback node | Group 2 is switched at its second stage, its first stage always follows tap3, and its pull-down end is a NOR held low by c2_n. An off group then rests as an on one does with its input at rest, so switching it moves no tap. The bench gives no edge at dqs_out, slave_out or the coarse output at the five points |
| Switched at its second stage with its first stage as before, the cell was 2.3 ps slower at every code with group 2 off, and with the NOR end 2.45 ps slower at every code with it on (tt) | The first stage now switches while group 2 is off, so tap3 carries its Miller charge in both states. With the NOR the end node g2_end falls through one device instead of two, and g2_endp and tap2 came 1.5 and 2.45 ps later at code 255 (node timing of the development deck, not traced further) | The first stage's pull-down narrowed to 1.1 um, which only the trailing edge uses, and its load capacitor lengthened to L = 0.87 to restore the group 2 weight. Every code of the eight timed lies within 1.5 ps of the earlier cell at tt, ss and ff, and the three group 2 carries within 1.0 ps. In the curve bench at tt every code is within 0.49 ps and every step within 0.13 ps of the earlier cell (commits 97903a9 and bf4998a) |
| The NOR's pull-down at 1.1 um instead of 2.2 um made group 2 9.7 ps lighter at tt | It takes gate load off g2_7, whose stage is slowed by its load capacitor | Not taken. The NOR keeps 2.2 um, which loads g2_7 as before |

Group 0 also takes an input that rests high (tap1), but its chain is one stage before its end NAND, so g0_endp falls for about one stage while the bypass is still turning off. Left as it is, it moves the coarse output by at most 0.106 V (at ff, 1.89 V, 125 C) and dqs_out not at all, against 0.094 V before the change in the 24-step bench.

The 20-step version of the bench held its run to a 20 ps step ceiling, and with a twenty-first step (the carry into group 1) every run ended in a time-step failure at the stop time. The bench now takes at most 10 ps steps, which doubles its time points.

## 13. Fine span at the high supply and 125 C

The figures are from the ratio bench with the drawn section of each arrangement extracted capacitance only (`signoff sim sim/rcx.toml ratio --corner C -D extraction=c --at vdd=V --at temp=T`, both ends of every fine section, code bits through sky130_fd_sc_hd__buf_2, coarse section of commit 1026223) and from the curve bench of `signoff/joist.toml`. The crossings are the twelve corners of tt, ss and ff devices, 1.71 and 1.89 V and −40 and 125 C. The fine ratio is the fine span over the mean coarse unit, averaged over the sixteen coarse settings.

| Failure | Cause | Fix |
|---|---|---|
| At 1.89 V and 125 C the curve stepped back at the carries out of fine code 15, by 3.51 ps with typical and 3.71 ps with fast devices (clean-clone CI run of commit bf4998a), and the locked row monotonic_hot was missed | The fine span grew faster than the coarse unit with supply and with temperature. With the code bits driven, the fine ratio ran from 0.867 at ff, 1.71 V, −40 C to 0.996 at ff, 1.89 V, 125 C over the twelve crossings. Wider pmos halves in the transmission gates raise the span's growth with temperature and wider nmos halves lower it (next table) | The pmos halves narrowed from 0.56 to 0.42 um and the nmos halves widened to 0.70 um, the pull-down on in widened from 1.9 to 2.0 um and the loads to W 1.07 um. The fine ratio runs from 0.867 to 0.957 over the crossings, and every carry steps forward by at least 2.51 ps |
| The curve bench held the code bits with ideal sources, and its fine ratio was 3 % high at tt (0.970 against 0.939 driven) and 3 % at ff (0.929 against 0.899) | The switching fine node kicks the code lines through the transmission gates, and an ideal source takes the kick without moving | Each code bit comes through sky130_fd_sc_hd__buf_2 from a DC level |
| With the pmos halves at 0.42 um and the nmos halves at 0.84 um the ratio ran from 0.894 to 0.982, but master_span_short read 2.256 ns at ss (line bench, `-D extraction=c`) | Wider strips lengthen the row and put more diffusion on the node | nmos halves at 0.70 um with the pull-down at 2.0 um, which gives 2.223 ns |
| curve_dnl_high reads about 1.4 LSB at ss and ff with the code bits driven | The fine ratio is 0.877 at ss and 0.892 at ff, so every carry at ss is about 0.9 LSB longer than a mean step, and the coarse steps into groups 2 and 3 are 1.018 and 1.032 of the mean unit there. The span still spreads by 10 % over the crossings, mostly with supply (4 to 7 % from 1.71 to 1.89 V) | Open. A ratio high enough for 0.8 LSB at ss and ff would step back at 1.89 V, 125 C |

The next table gives the arrangements tried, each with its lowest and highest fine ratio and the shortest carry step. The first ten changed one size of the section of commit 1026223 (gates 0.56/0.56 um, loads W 0.98, pull-down 1.9 um over a 6.0 um foot, first buffer 1.6/0.5 um) and were run at six points (tt, ss, ss and ff at 1.71 V, −40 C, tt and ff at 1.89 V, 125 C), the rest at the twelve crossings or at seven points (the six and ff). Widths are in um.

| Arrangement | Points | Lowest | Highest | Shortest carry | Taken |
|---|---|---|---|---|---|
| Section of commit 1026223 | 12 | 0.867, ff, 1.71 V, −40 C | 0.996, ff, 1.89 V, 125 C | −1.56 ps | Starting point |
| nmos halves 0.42 | 6 | 0.783, ss, 1.71 V, −40 C | 0.965, ff, 1.89 V, 125 C | +1.75 ps | No |
| nmos halves 0.84 | 6 | 0.936, ff, 1.71 V, −40 C | 1.057, tt, 1.89 V, 125 C | −9.01 ps | No |
| pmos halves 0.42 | 6 | 0.823, ff, 1.71 V, −40 C | 0.919, ff, 1.89 V, 125 C | +6.62 ps | No, span low |
| pmos halves 0.84 | 6 | 0.930, ff, 1.71 V, −40 C | 1.116, tt, 1.89 V, 125 C | −16.11 ps | No |
| Loads W 0.53 at L 0.8 | 6 | 0.859, ff, 1.71 V, −40 C | 0.985, ff, 1.89 V, 125 C | −0.44 ps | No |
| First buffer 2.0/0.42 | 6 | 0.835, ff, 1.71 V, −40 C | 0.943, ff, 1.89 V, 125 C | +4.23 ps | No |
| First buffer 1.2/0.7 | 6 | 0.908, ff, 1.71 V, −40 C | 1.088, ff, 1.89 V, 125 C | −11.56 ps | No |
| Pull-down 2.5 | 6 | 0.701, ff, 1.71 V, −40 C | 0.814, ff, 1.89 V, 125 C | +17.65 ps | No |
| Foot 3.0 | 6 | 0.996, ff, 1.71 V, −40 C | 1.144, tt, 1.89 V, 125 C | −19.39 ps | No |
| pmos 0.42, nmos 0.84 | 12 | 0.894, ff, 1.71 V, −40 C | 0.982, ff, 1.89 V, 125 C | −0.07 ps | No, master_span_short |
| pmos 0.42, nmos 0.84, first buffer 2.0/0.42 | 12 | 0.858, ss, 1.71 V, 125 C | 0.949, ss, 1.89 V, −40 C | +4.76 ps | No |
| pmos 0.42, nmos 1.1, first buffer 2.0/0.42 | 12 | 0.895, ff, 1.71 V, 125 C | 1.004, ss, 1.89 V, −40 C | −2.48 ps | No, cold now high |
| pmos 0.42, nmos 1.1, first buffer 1.8/0.45 | 7 | 0.922, ff, 1.71 V, −40 C | 0.994, ff, 1.89 V, 125 C | −1.40 ps | No |
| pmos 0.5, nmos 0.84, first buffer 1.8/0.47 | 12 | 0.904, ff, 1.71 V, −40 C | 0.994, ff, 1.89 V, 125 C | −1.38 ps | No |
| pmos 0.42, nmos 0.84, foot 3.0, pull-down 2.2 | 12 | 0.931, ff, 1.71 V, −40 C | 1.023, tt, 1.89 V, 125 C | −4.95 ps | No |
| pmos 0.42, nmos 0.84, second buffer 2.4/0.7 | 12 | 0.899, ff, 1.71 V, −40 C | 0.994, ff, 1.89 V, 125 C | −1.42 ps | No |
| pmos 0.42, nmos 1.0, first buffer 1.8/0.45 | 12 | 0.903, ff, 1.71 V, −40 C | 0.993, ss, 1.89 V, −40 C | −0.97 ps | No |
| pmos 0.42, nmos 0.70 | 12 | 0.862, ff, 1.71 V, −40 C | 0.953, ff, 1.89 V, 125 C | +3.04 ps | No, master_span_short 2.236 ns against 2.223 |
| pmos 0.42, nmos 0.84, pull-down 2.0, loads W 1.02 | 12 | 0.877, ff, 1.71 V, −40 C | 0.963, ff, 1.89 V, 125 C | +1.90 ps | No, master_span_short 2.242 ns against 2.223 |
| pmos 0.42, nmos 0.70, pull-down 2.0, loads W 1.10 | 12 | 0.880, ff, 1.71 V, −40 C | 0.971, ff, 1.89 V, 125 C | +0.99 ps | No, carry margin |
| pmos 0.42, nmos 0.70, pull-down 2.0, loads W 1.07 | 12 | 0.867, ff, 1.71 V, −40 C | 0.957, ff, 1.89 V, 125 C | +2.51 ps | Yes |

A narrow pmos half narrows the temperature term, which a higher first-buffer threshold turns round, and a wide nmos half brings the span back up, but no size tried moves the supply term, so every arrangement near the band spreads by 10 % over the crossings. The taken sizes keep 2.5 ps at the worst carry, since extraction with resistance raised the ratio by up to 0.018 on the earlier section (README section 4). With resistance the taken sizes give 0.955 at tt and 0.969 at ff, both at 1.89 V, 125 C, and their shortest carries are 3.18 and 1.23 ps.
