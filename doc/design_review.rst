=================================
joist design review findings
=================================

1. Findings on the plan
=======================

The plan was read by reviewers who had no part in it and who worked concrete
cases through it by hand. Each finding below holds a failing case. The table
gives its severity, the fix that the design now carries and the run that
covers it. A run marked *planned* does not exist yet and stands in the
project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The slave latch was loaded by strobe edges, so the first burst after
       lock ran on the reset code and a burst could capture a torn code.
     - critical
     - The slave code is a register in joist_ctrl, loaded at the first lock
       and afterwards only through phyupd_req and phyupd_ack.
     - logic bench, strobe idle to lock then bursts (planned)
   * - R2
     - The detector replica cancelled only the launch flip-flop, leaving an
       offset of 100 to 165 ps on the master.
     - critical
     - The sample clock passes a replica of the launch flip-flop and of the
       latch set stage, loaded alike.
     - model bench figures detector_offset_ps (-5.9 ps at tt, -2.7 ps at
       ss, -7.7 ps at ff) and detector_offset_in_place_ps (+0.3 ps at tt,
       +0.6 ps at ss, +0.2 ps at ff), both schematic, from the spec run of
       commit 913a880. The figure in place is the line delay at code 0 plus
       the lead of the latch over its replica there, so it assumes that the
       lead moves one for one with the line. It is not a bisection in place.
       The replica is loaded in place exactly as launch is (C1 in section 3). The planted fault detector_sample_on_launch drives
       the replica from the launch flip-flop, and the offset deck then finds
       no flip
   * - R3
     - Quantisation was budgeted with the fine LSB, while the step at a coarse
       carry is larger and drifts over corners.
     - major
     - The fine node is driven by the coarse unit's own gate, the fine span is
       held at 0.9 to 1.0 unit and the budget uses the largest step.
     - curve bench figure max_step_ps at every corner, with the drawn fine
       section extracted in every cell: 9.03, 16.55 and 7.07 ps at tt, ss
       and ff (``signoff sim signoff/joist.toml curve --corner C``,
       development runs of commit 348067d), 1.1, 1.8 and 1.1 fine LSB, with
       the fine span 0.967, 0.920 and 0.948 of a coarse unit (doc/failures.md,
       section 11). The fine node's pull-up is wider than the coarse unit's
       since the strobe fix (C2), and its pull-down was widened from 2.2 to
       2.84 um for the drawn node's wiring, so neither is a copy any more
   * - R4
     - A latch set and reset by the two edges of one signal passes any skew,
       and a 50 % source tests nothing.
     - major
     - Pulse merging before the slave cell, rebuilt by dcc_toggle.
     - sign-off strobe bench, duty error for 45 % and 55 % input duty
       (−1.39 to +0.43 % at tt, ss and ff, schematic)
   * - R5
     - Under 20 mV of ripple at 10 MHz the master dithers across three codes.
     - major
     - The slave follows the master code averaged over eight decisions, with
       3/4 LSB hysteresis, and changes only between bursts.
     - model figure code_swing_lsb; sign-off strobe bench with the slave
       code stepped across the carry nearest lock (24 to 32 ps a step
       before the delay cell was trimmed, −0.5 to +1.4 ps since; jitter row met
       at tt, ss and ff, schematic)
   * - R6
     - The jitter budget used too low a supply sensitivity and too long a
       path.
     - major
     - Everything in the strobe path but the slave is held to 300 ps at ss.
     - sign-off strobe bench, jitter_pp_ps 60.3 ps at ss against 35 ps
       before the delay cell of L2 and L4, 21.0 ps since (schematic); the
       path outside the slave is still 733 ps at ss (L1)
   * - R7
     - Eight NAND2 stages at code 0 gave 700 to 900 ps at ss, so no lock at
       400 MHz at ss.
     - critical
     - One inverting mux stage per group, at most six stages at code 0.
     - line bench at ss (1.997 ns in a development run of bench line,
       schematic), loop at ss
   * - R8
     - A 4 T_min line ceiling contradicted the range, and an override to a long
       code latched a late edge.
     - major
     - The launch falls two reference edges after it rises, so the line has
       6 T_min (15 ns) to clear.
     - line bench max_delay_ns at ss, logic bench override and release
       (planned)
   * - R9
     - Lock from reset could exceed 128 cycles and the watchdog fired at
       start-up.
     - critical
     - Code 0x80 at reset, the SAR starts on the first active ref8 edge, the
       watchdog is armed by the first activity change.
     - model lock counted from rst_n release over its phases (104 cycles at
       every corner), logic bench over rst_n phases
   * - R10
     - A counter that clears its decision pair never locks, and a late freeze
       broke relock.
     - major
     - The decision pair slides across steps, and the freeze carries the last
       activity value and is ignored once the domain has moved on.
     - model relock with reference gaps of 40 to 120 ns (31 cycles), logic
       bench with the same gaps
   * - R11
     - The dynamic divider made ref8 edges while ref was stopped.
     - major
     - Keepers on every TSPC stage.
     - model bench, divider with ref stopped high and low for 20 us (no
       ref8 edge at tt, ss and ff)
   * - R12
     - Readback and override crossed the domains bit by bit.
     - minor
     - Snapshots behind request and acknowledge toggles.
     - logic bench, tb/joist_logic_skewed.sv with seeded per-bit skew on
       every crossing, built and run by make logic
   * - R13
     - The CPU time of the transistor loop and the curve bench was several
       times the budget.
     - major
     - Unit weights only in the model's characterisation, decks save only
       measured nodes, and the transistor deck is timed at ss.
     - run times in the README, section 6. The closed loop on transistors
       did not finish in 60 minutes at tt, so the loop bench uses the two
       runs that the specification allows

2. Findings of a second reading
===============================

A second reading of the plan, again by hand and without simulation, raised
five more cases. The table gives the state of each in the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 400 MHz, ss, dqs_gate may fall in the postamble while the last
       pulse is still in the slave cell. A toggle reset at once would end
       dqs_out about 375 ps early, a last high time of 35 % of T.
     - major
     - dcc_pulse blocks pulses after a short hold-off, and dcc_toggle is
       reset only after a ten-stage chain (2.06 ns at tt, 1.55 ns at ff) that
       covers the slave's longest in-use delay. A rising gate releases the
       reset at once.
     - development bench dcc_gate, gate fall at 0, 0.25 T and 0.5 T after the
       last edge at five corners (no lost, extra or wrong-phase edge); the
       development strobe bench sweeps the same gate falls at 400 MHz with
       no lost or extra edge at tt, ss and ff; the sign-off strobe bench sweeps
       the gate's fall across the postamble (no lost or extra edge at tt, ss
       and ff)
   * - S2
     - A relock during reads loaded the slave without phyupd_ack, so the
       coarse muxes could switch with a pulse in the cell.
     - major
     - The slave is loaded without a handshake only at the first lock after
       reset. Every later write, relock and override included, waits for
       phyupd_ack. The integration notes (README, section 8) require
       dqs_gate low until lock first rises, and low from phyupd_ack until
       phyupd_req falls; no bench runs reads across the first lock.
     - logic bench monitor: every slave change follows req and ack or is the
       first lock
   * - S3
     - A one-bit activity toggle at 50 MHz, sampled by a 50 MHz bus clock
       with jitter, can read as stuck and set ref_lost while the reference
       runs.
     - major
     - Activity is a three-bit Gray count, compared whole in the watchdog and
       in the freeze check.
     - logic bench with jittered, aligned 50 MHz clocks
   * - S4
     - After lock the eight-decision average still held SAR trial codes, so
       the slave was loaded 30 to 90 ps long.
     - major
     - The averaging window is filled with the master code at every lock.
     - logic bench monitor: the slave never holds a code the master did not
       hold in counter mode
   * - S5
     - The receiver was specified and tested only at SSTL_18 levels, although
       DDR3 (SSTL_15, vref 0.75 V) is required.
     - major
     - rx is designed for both standards, with lvt pairs for headroom at ss
       and -40 C.
     - development benches rx and rx15 at five corners; development strobe
       bench with both sources at tt, ss and ff (duty 48.3 to 50.0 % at
       400 MHz, schematic); sign-off strobe bench with both standards (duty
       49.5 to 51.1 % at tt, ss and ff)

3. Changes made while building
==============================

The changes below came from transistor runs. Each is given with the case
that forced it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In place, launch drove a cell input and 10 fF of route while the
       detector's replica drove a small dummy, so the decision fell to
       "long" with the line 51 ps (tt) to 60 ps (ss) short of T.
     - major
     - The detector has a replica output, loaded in joist_analog by a coarse
       input on the same b7 and an equal route. Launch carries a dummy of
       the replica latch input, and both drivers are sized so that their
       edges match line_out.
     - model and loop benches, figure detector_offset_in_place_ps (+0.3 to
       +0.6 ps, schematic); the loop bench's transistor decks check the
       decision sign four LSB either side of the dither pair
   * - C2
     - Every stage of the delay cell favoured its rising input edge, so
       strobe pulses widened by about 480 ps in the slave at tt and merged
       at ss, and a pulse in a burst ran 48 ps fast.
     - critical
     - The fine node pull-up and the enable devices of the coarse muxes were
       widened, and the weak data devices of the muxes were made wider.
     - development deck slave_pulse at tt, ss and ff; loop bench figure
       slave_delay_ps (596.5 to 640.8 ps, schematic)

   * - C3
     - In place at ss the master line steps back at the coarse carries
       (2736.9 ps at code 15 against 2707.3 ps at code 16, 3371.0 ps at
       code 31 against 3338.3 ps at code 32), since its fine weights in
       place are 11 % larger than a lone cell's. In place each cell is
       driven by a cell on the same code, while the lone-cell benches drive
       it from a fine section at code 0, which is the likely cause and was
       not measured apart. A reworked cell that moved the lock at
       ss onto the 15 to 16 carry made the settling run lock on the other
       crossing (model_agreement 33.3 % at ss).
     - major
     - The curve bench drives its cell as placed, with the driver's fine
       section on the cell's own fine code. Driven so, the earlier cell
       was not monotonic at any corner (smallest step −7.64 ps at tt). Two
       inverters now buffer the fine node ahead of the output stage, so
       each cell's fine span no longer depends on what it drives, and the
       fine span in place is 0.89 to 0.94 of a coarse unit.
     - bench curve as placed (commit fcccacb, development runs, schematic):
       smallest step 3.35, 5.89 and 5.04 ps at tt, ss and ff; loop bench
       fit: fine span in place 0.932, 0.935 and 0.894 of a coarse unit;
       development deck line_carry at ss and ss, −40 C: every cell steps
       alike at the carries, +39.1 ps for the line at 15 to 16 at ss
   * - C4
     - A slave step setting code bit 6 with dqs_gate low put a 440 to
       850 ps pulse on dqs_out.
     - critical
     - Group 2 rests as when on: switched at its second stage, with a NOR
       pull-down end.
     - rows idle_update, idle_update_cold and idle_update_hot
   * - C5
     - At 1.89 V, 125 C the curve stepped back 3.7 ps at carries out of
       fine code 15.
     - major
     - Narrower pmos and wider nmos gate halves. The curve bench drives
       its code bits through kit buffers; the product's own driver and
       load on the bits were run only as development variants
       (signoff/pending, code_bit_drive).
     - rows monotonic and monotonic_hot

4. Review of the first closed loop
==================================

The first closed loop was read again as a design review reads it, and a few
figures were measured on copies of the project's netlists. Its fourteen
findings are given below with the fix taken, the run that covers each and
its status. Figures are from schematic netlists with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 24 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - Pad to dqs_out was 1.47 ns at ss, 846 ps of it outside the slave
       against 300 ps, and the path moved 1.44 ps/mV, so ripple alone gave
       29 ps of the 35 ps jitter row.
     - critical
     - The separate slave driver is folded into dcc_pulse, whose output
       stage is a cell's fine-section driver, and the toggle and buffer are
       resized. Every block after rx runs on the vdd_path port, ready for a
       local rail. The local supply proposed for that rail was broken by
       review (section 5) and is not built in.
     - doc/strobe_budget.md from the development deck
       (``signoff sim sim/strobe_path.toml budget --corner ss``): outside
       the slave 733/729 ps at ss, whole path 1.31/1.19 ps/mV at ss and
       1.11/1.06 ps/mV at tt (rise/fall, schematic); strobe bench
       jitter_pp_ps 49.0 ps at tt, 60.3 ps at ss, 42.5 ps at ff, and
       15.9, 44.6 and 19.4 ps with the delay cell of L2 (``signoff sim
       signoff/joist.toml strobe`` at each corner), and 13.8, 21.0 and 18.0 ps with the
       fine node pull-up of L4 (clean-clone CI run of commit 5a4e2e7)
     - jitter row met; the path budget (733 ps outside the slave and
       1.31 ps/mV at ss, against 300 ps and 0.8 ps/mV) is open. Narrowing
       dcc_toggle and strobe_buffer for power made slave output to
       dqs_out 61 to 66 ps longer at ss, and jitter_pp at ss 22.76 ps
       (development strobe run), so the path is further from its share
   * - L2
     - The fine span was 0.70 of a coarse unit, so the whole-curve DNL
       reached +3.6 to +4.7 LSB at the carries.
     - major
     - Fine loads lengthened from 0.15 to 0.5 um, and the end-stage loads
       of groups 1, 2 and 3 set from the carry steps at tt, ss and ff
       (doc/failures.md, section 8). The fine span with all fine bits on
       is 0.93 to 0.98 of a coarse unit (curve deck at the carry codes,
       development runs). An earlier development cell with
       static multiplexers was not taken, since it widened every strobe
       pulse (L4).
     - curve bench with the drawn fine section extracted in every cell
       (development runs of commit 348067d): dnl_max_lsb +0.14, +0.66 and
       +0.09, dnl_min_lsb −0.57, −0.13 and −0.66 at tt, ss and ff; rows
       curve_dnl_high and curve_dnl_low. Extracted, the first drawing gave
       +3.55 to +4.62 LSB again, until the gate capacitors were widened
       (doc/failures.md, section 11)
     - met
   * - L3
     - The rising strobe edge took 38 to 49 ps longer than the falling
       one, so the output duty was 48.0 to 48.6 %, and dcc_pulse made
       unequal pulses that lost the falling-edge pulse at ff, code 127 and
       250 MHz.
     - major
     - dcc_pulse starts an equal pulse chain for each strobe edge, and the
       rx output inverter's trip point is set between the two standards.
     - strobe bench duty 49.5 to 51.1 % and shortest phase 48.7 to 49.3 %
       at tt, ss and ff; duty error for 45 % and 55 % input, 200 ps edges
       and vref 30 mV off, within 2.3 %. Development deck front: rx plus
       dcc_pulse skew +18.1/−18.2 ps at ss (SSTL_18/SSTL_15) and −33.0 ps
       at ss and −40 C, against 10 ps. Development deck rx_wave
       (``signoff sim sim/rx.toml rx_wave`` at five points) splits it into
       rx (+31 to +45 ps SSTL_18, +0.4 to +27 ps SSTL_15) and dcc_pulse
       (−16 to −33 ps). Ten rx trials did not bring the skew within 10 ps
       at all five points without much more delay or power
       (doc/failures.md, section 1)
     - duty fixed, skew open
   * - L4
     - Floating stack nodes in the coarse multiplexers gave burst history
       of 12 to 50 ps at ss, and the load and dummy cells passed every
       pulse.
     - major
     - Static multiplexers with hold devices and a load cell stopped after
       its first stage were built on a development branch. Their weak
       edge widened every pulse by 300 to 400 ps, so a burst ran up to
       172 ps ahead of a lone pulse at tt and 550 ps pulses merged at ss
       and −40 C. The product keeps the earlier cell. The longer fine
       loads of L2 raised burst history at code 15 to 35.6 ps at ss,
       because the 3 um fine node pull-up did not recharge the node and
       its loads between pulses. The pull-up is now 9 um. The load,
       dummy and replica cells are now cell_load, the input devices of a
       cell with their first-stage outputs loaded as in the cell, so
       nothing beyond the first stage switches.
     - development deck slave_pulse at tt and at ss, −40 C; strobe bench
       (a burst edge 7.4 to 21.3 ps faster than a lone one, and with the
       delay cell of L2 35.6 ps at code 15 at ss and 10.3 ps at code 31
       at tt); development deck burst_history (``signoff sim
       sim/dcdl.toml burst_history --corner ss``) 4.6 ps at codes 14 and
       15 with the 9 um pull-up, and the strobe bench 16.6 ps at code 15
       at ss; development deck load_match (``signoff sim
       sim/cellload.toml load_match --corner tt``), cell delay within
       0.04 ps of a coarse-section load at every code, and analog power
       at tt from 2.16 to 1.83 mW (loop bench, development run, and
       1.83 mW in the clean-clone CI run of commit 1203b17)
     - load cells done; burst history open at ss in the strobe bench;
       the multiplexers' floating stack nodes are open (a disabled
       branch's stack node takes 52 fC of each slave edge, strobe_power
       development deck, and after one pulse codes 98 to 111 read 3.2 to
       4.9 ps short in a development curve taken in one transient);
       250 ps pulses are lost from code 14 up at the crossing points
       (doc/failures.md, section 8). The loss of lock at ff was a fault
       of the settling run's co-simulation, now mended (doc/failures.md,
       section 6)
   * - L5
     - The strobe bench was not the placed path.
     - major
     - One strobe_path subcircuit, placed by joist_analog and instantiated
       by the sign-off bench strobe.
     - bench strobe of signoff/joist.toml at tt, ss and ff, 400 and
       250 MHz, both standards, no pulse lost or added
     - fixed
   * - L6
     - The settling run used the model's own weights and a behavioural
       detector, so model_agreement compared the model with itself.
     - critical
     - The settling run keeps joist_analog on transistors except the
       master line and the divider, which are stand-ins of XSPICE gates
       with the delays of the block runs, driving line_out and ref8
       through bridges with the block runs' edges. The first stand-ins
       were timed processes in the Verilated model, which ran up to
       34 ps ahead of the simulator at tt (45 warnings). As XSPICE gates
       they keep their edge times through rejected steps, and the
       Verilated model holds the RTL alone.
     - bench loop of signoff/joist.toml, settling run, in the clean-clone
       CI run of commit a6408fc: 116.49 cycles and 0 % at tt, 116.57
       cycles and 17.6 % at ss, 116.44 cycles and 0 % at ff, no warning;
       test_loop.py runs the stand-ins in ngspice at three codes against
       the fitted delays
     - fixed
   * - L7
     - The transistor run held the master four codes outside the model's
       dither pair, so slave_delay was taken at the model's code.
     - major
     - The transistor run finds its own dither pair. The model's pair
       runs first with the strobe running. Where it does not hold the
       pair, the line delays measured in those decks shift the model's
       line, the search starts where the shifted line puts T, and the
       pair is run at the slave code that the controller's averaging rule
       gives it.
       slave_delay and power come from the pair at its own slave code.
       The pair 2 to 5 codes below the model's, found at a 50 ps step on
       a development branch, came from that step.
     - bench loop, transistor run at a 10 ps step, clean-clone CI run of
       commit a6408fc: pair 27/28 (line in place 27 ps over the model),
       slave code 27, 613.4 ps at tt; 9/10 (56 ps over), slave code 9,
       606.2 ps at ss; 49/50 (the model's pair), slave code 49, 624.7 ps
       at ff. Four decks at tt and ss and two at ff. The stretch row
       slave_delay_tight is missed at ss (606.2 ps against 610)
     - fixed
   * - L8
     - The loop stage of benches/joist_bench.py had no tests.
     - major
     - Tests on canned logs: lock cycles from the release, the worse of
       two powers in both orders, power by block adding up to the
       supply, the slave left out where pulses do not pair, the dither
       search two and four codes at a time from either side, the wrong
       decision sign, missing, garbled and failed measures, a missing
       logic power file, and the settling run's trajectory and cycle
       cap.
     - tests/test_joist_bench.py and tests/test_loop.py in make test
     - fixed
   * - L9
     - power_mw left out the logic.
     - minor
     - power_mw is the analog supply power of the pair's worse code plus
       logic_power_mw from flow/logic_power.txt (0.818 mW at typical
       with ref8 at 50 MHz), which is generated from the flow's power
       report and checked against each flow run within 2 %.
     - bench loop in the clean-clone CI run of commit a6408fc: 2.54 mW
       at tt (1.72 mW analog), judged at tt only
     - fixed
   * - L10
     - With reference jitter of about one line step, lock dropped about
       once every 400 to 500 decisions.
     - major
     - Lock is lost only when the code leaves ±3 LSB around the averaged
       code, and the model follows the same rule.
     - logic bench case reference_jitter, 2 × 10,000 decisions, 0 lock
       drops (a 1 LSB window gives 2251); test_model_follows_the_rtl
     - fixed
   * - L11
     - A short reference stop between launch and sample let the late
       decision step the code.
     - minor
     - A decision whose ref8 high phase holds a whole bus_clk period is
       discarded.
     - logic bench case short_stops, stops of 20 to 50 ns after every
       reference edge, code moved 0, 229 late decisions discarded. Stops
       of one to three reference periods are a listed miss: 18 of 192
       moved the master one LSB and back, and lock held
     - fixed for stops over one bus period
   * - L12
     - The reset test looked at three instants with the clocks in phase,
       and the skewed bench was never built.
     - minor
     - Every output is checked at every edge of both clocks after reset,
       with the clocks started 7.3 ns apart and 0.4 % apart in frequency,
       and make logic builds and runs tb/joist_logic_skewed.sv.
     - logic bench (662 reset checks, 0 unknown outputs; the skewed
       bench gives the same figures as the plain one)
     - fixed
   * - L13
     - phyupd_req was timed against an ideal reference.
     - minor
     - ref8's source latency in flow/constraint.sdc comes from the divider
       delay deck (879/590 ps at ss and −40 C, 509/365 ps at ff), and
       phyupd_req is a level that the SoC takes through its own
       synchroniser.
     - bench flow of signoff/joist.toml in the clean-clone CI run of
       commit 394deac (setup 1.511 ns, hold 0.071 ns, 0 violations)
     - fixed
   * - L14
     - CI took 35 minutes on 8 cores, and the curve bench 20 to 30
       minutes a corner.
     - major
     - The strobe bench is in sign-off, with a shorter search and BL8
       windows. A curve in one transient was tried and needed tolerances
       that took as long as before. Every transient now stops once its
       measured edge is through, the line bench runs one line at both
       codes, the detector trials read the second launch, the block decks
       of the model and loop benches run side by side, the benches are
       listed longest first, and cell_load (L4) removed most idle devices
       from the curve, mismatch, detector and line benches. A 10 ps step
       in the curve bench was rejected, since it moved the carry steps by
       0.19 to 0.36 ps and dnl_max at ss to 0.797 LSB. The curve, strobe
       and mismatch runs now launch at time zero and stop at 0.6 of the
       supply. A curve in one transient a part was tried again with the
       code stepped while the cell idles, and read 3 to 15 ps off.
     - single runs at tt, ss and ff before and after each change (README,
       section 7); clean-clone CI run of commit 1203b17, 36 minutes on
       eight cores against 30. With the settling run on the transistor
       detector and the transistor dither search, the run of commit
       ac5e5ae took 45 minutes and 313 minutes of CPU, so it cannot fit
       120 minutes on two cores
     - open

The detector's arbiter was also measured at ss with its inputs about 1 ps
apart (``signoff sim sim/det.toml arbiter --corner ss``, schematic). The
decision was right both ways. It resolved 232.9 ps after the later input
with the latch first and 219.9 ps with the replica first, against a sample
clock 240.0 and 239.2 ps after it, so the margin is 7.1 and 19.2 ps. A gap
well under 1 ps will resolve after the sample clock. That case was not
simulated, and what the sample flip-flop then holds is open.

5. Review of the local supply proposal
======================================

The path outside the slave cannot bring the strobe path under 0.8 ps/mV on
its own (L1), so a local supply shared by the master line and the strobe
path after rx was proposed: a native NMOS follower whose gate is an RC
filtered 0.879 of vdd, with 200 pF of decoupling (doc/local_supply.md,
development benches in sim/supply.toml). Before anything was built in, a
reviewer who had no part in it read the specification, the plan and the
proposal, and tried to break it with concrete cases. Two cases were
simulated on the proposal's own decks, both at ss devices, 1.71 V and
−40 C (schematic):

* ``signoff sim sim/supply.toml line_rail --corner ss_cold --at strobe_load=0.4m``
* ``signoff sim sim/supply.toml line_rail --corner ss_cold --at strobe_load=0``

The other cases are hand calculations on the proposal's figures. The
proposal is therefore not built into joist_analog. The jitter row was met later without it (L1).
The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With 0.4 mA on the rail at ss and −40 C the rail is 1.422 V, code 0
       of the master line takes 3.004 ns against 2.25 ns and code 255 gives
       no edge within 19 ns, so the loop cannot lock at 400 MHz. The
       follower's gate sits at 1.503 V, so its dropout cannot be small.
     - critical
     - A closed-loop rail with a dropout under about 0.1 V, or
       supply-compensated stages, and line_rail at the crossings as rows.
     - line_rail at ss_cold, loaded and idle (simulated); open
   * - P2
     - The rail falls 132 mV over about 125 ns of back-to-back reads at ss,
       so the master slows by 15 %, the loop walks about 8 LSB and drops
       lock, and the slave, updated only between bursts, is 80 to 100 ps
       off during and after the read.
     - critical
     - Output impedance of about 8 Ω or less up to tens of megahertz.
     - rail bench at ss (chain +100 ps in continuous reads); open
   * - P3
     - A bleed current still moves the rail 38 mV (about 29 ps) between
       0.45 and 0.9 mA, and a ballast switched by dqs_gate leaves a gap of
       one clock at the preamble and the postamble.
     - major
     - A ballast handed over on the first and last strobe pulse, matched to
       the measured path current at every corner, or a regulated rail.
     - hand calculation on the load-line deck; open
   * - P4
     - When the reference stops and returns, the rail droops again, so
       relock takes about 90 to 130 cycles against 40, which the model,
       having no rail, would not show.
     - major
     - A rail load independent of ref, and the rail in the model or in a
       transistor relock run.
     - hand calculation; open
   * - P5
     - dqs_out and line_out swing to the rail (1.42 V at ss and −40 C)
       into vdd logic, and the detector replica on vdd no longer cancels
       the latch offset.
     - major
     - A level shifter, with the same shifter in the detector replica.
     - hand estimate (about ±7 ps of duty skew); open
   * - P6
     - At ss and −40 C the idle rail has not settled 10 µs after the ramp,
       and nothing holds reset until it has.
     - major
     - A DC bias that sets the idle level and a rail-ready signal gating
       rst_n, with a start-up bench that releases reset.
     - startup deck; open
   * - P7
     - The curve, mismatch and ripple figures have not been run on the rail
       away from ss.
     - minor
     - Curve and strobe benches on the rail at ss, ss_cold, ff and ff_hot.
     - not run; open
   * - P8
     - A bleed adds 0.81 mW, which takes the power estimate near the 3 mW
       limit, and the decoupling takes about 33,000 µm².
     - minor
     - Power and area in the datasheet, and a rail sized for later lanes.
     - hand calculation; open
   * - P9
     - Without a nodeset the decks find a false operating point with the
       rail at 0 V.
     - minor
     - A DC start that needs no nodeset, for the loop deck's preset run.
     - line_rail deck; open

6. Closed transistor loop against the model
===========================================

The closed loop was run on transistors with the RTL in d_cosim through the
10 % period step at tt, ss and ff (``make loop-transistor CORNER=tt`` and
the same at ss and ff, schematic, outside CI). It was read against the
model fitted to the same corner's block runs. The findings are listed in
the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - The loop locks and relocks at every corner, but the codes after the
       step are 25.8 % (tt), 20.0 % (ss) and 34.3 % (ff) from the model's
       (commit fcccacb), against the 20 % that model_agreement allows the
       settling run. At every corner the transistors start up the ramp
       about two decisions after the model. The settling run, with the same
       RTL and detector but the line and divider as stand-ins, follows the
       model exactly at tt (0 %).
     - major
     - None yet. The comparison aligns the model's step on the first
       counter step after the release, and in these runs the period step
       fell two reference cycles before a ref8 edge, where the settling
       run's falls on one, so the model may step one decision early or
       late. Shifting the model's step by one decision either way was
       tried on the recorded runs and gave 12.9 or 38.7 % at tt, so the
       alignment alone does not explain it, and the metric is unchanged.
       The sign-off rows come from the settling run and the transistor
       run, and slave_delay is taken at the transistors' own pair, so no
       row depends on this comparison.
     - make loop-transistor at tt, ss and ff, commit fcccacb (lock at
       493.1, 480.8 and 483.0 ns, relock in 11, 9 and 13 decisions, 50.6,
       45.4 and 59.5 minutes of CPU); plot doc/loop_transistor.png
     - open
   * - T2
     - The model's pair sits one code above the transistors' before the
       step at every corner (28/29 against 27/28 at tt), as the loop
       bench's transistor search also finds.
     - minor
     - The model's line is now fitted to the master line in place at five
       codes around both lock points (J7), so its pair is the transistors'
       pair at tt (27/28) and ss (9/10). At ff the fit misses code 49 by
       2 ps and the model's pair is one code low (48/49 against 49/50).
     - bench loop (``signoff sim signoff/joist.toml loop --corner C``,
       development runs of commit 553ced9 on the earlier delay cell);
       make loop-transistor at commit fcccacb: the pair before the step is
       the fitted line's at tt (23/24) and ss (6/7), and at ff the run
       dithers over 43 to 45 around the fitted pair 44/45
     - fixed at tt and ss, open at ff
   * - T3
     - At ss the loop moved 5 codes for the 250 ps step where the model
       moved 7, so it settled three codes below the model (earlier delay
       cell, commit 5bc8b69).
     - major
     - With the fine span in place held below the coarse unit (C3) the
       loop moves 6 codes at ss and settles one code below the model,
       where the fitted line at code 13 lies 1.0 ps above T.
     - make loop-transistor CORNER=ss, commit fcccacb
     - open (T1)

7. Review of the strobe path as signed off
==========================================

The design that had passed sign-off on schematics at tt, ss and ff was read
again, and its strobe path, logic and model were run at conditions that the
project's benches did not use, on copies of its netlists. Eleven findings
followed. The table gives each with the fix taken, the run that covers it
and its status. Figures are from schematic netlists with estimated wire
loads, or from the RTL where the logic bench is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 24 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - J1
     - The strobe bench stepped the slave across the carry nearest the lock
       code (15 to 16 at ss), a pair the slave never holds at 400 MHz and
       the smallest step of the curve. Across the lock pair itself the same
       bench gave 45.8 ps at ss, 32.8 ps at tt and 25.2 ps at ff against
       35 ps.
     - critical
     - The bench steps the slave across the lock pair (the code its search
       finds and the next) and across the carry nearest it, and
       jitter_pp_ps is the worse pair. SSTL_18 takes the carry pair in both
       orders, since the worse order changes between corners. The bench
       also prints the ripple term, the code step and the burst history at
       the lock code, with no row.
     - bench strobe, development runs of commit de88812: 36.9 ps at tt,
       52.0 ps at ss, 28.6 ps at ff, at least the sum of the ripple term,
       code step and burst history at each corner (at ss 29.5, 10.3 and
       10.1 ps). With the compensation stage (section 9) and the delay
       cell without burst history (J4): 16.27, 23.34 and 25.57 ps, the
       bursts on the slowest phase of the settled ripple (commit
       f279ffc)
     - fixed; row met
   * - J2
     - The 10 MHz ripple peaked between bursts, so no edge saw more than
       0.95 of the peak.
     - minor
     - BL8 bursts half a ripple period apart, with the ripple trough at
       the third rising edge of the first. The first burst starts from a
       rested cell, whose first edge is the slowest, so it carries the
       longer code at the trough and the next burst the shorter code at
       the peak. With the rested burst at the peak instead the bench read
       0.9 to 2.3 ps less, and 8.0 ps less at ss, −40 C.
     - bench strobe
     - fixed
   * - J3
     - At ss devices, 1.71 V and −40 C the path moves 2.14 ps/mV, and the
       strobe bench gave 58.1 ps across the lock pair.
     - major
     - The rows duty_cold, min_pulse_cold and jitter_pp_cold judge the
       strobe bench there. Supply-compensated delay cells were proposed
       and broken by their review (section 8). A compensation stage after
       dcc_toggle was proposed, reviewed (section 9) and built.
     - bench strobe at ss, −40 C, commit f279ffc: ripple term 14.75 ps
       on the settled sine (46.5 ps before the stage), code step
       10.07 ps, burst history −0.90 ps; jitter across the lock pair
       32.02 ps, across the carry pair 15/16 41.38 ps, where the fine span
       in place is about 0.88 of a coarse unit; duty 51.81 % and shortest
       phase 48.15 % met
     - ripple fixed; jitter_pp_cold missed on the carry pair
   * - J4
     - A lone edge was 10 to 20 ps slower than an edge in a burst, since
       the cell kept charge on floating stack nodes of disabled
       multiplexer branches and on the fine node.
     - major
     - Each delayed branch has its own end NAND for its data PMOS, its
       enables are tied on, the first stack node of an off group is held
       at vdd, and a switched load on the coarse output stands in for the
       off bypass stack node. The first build of this cell moved the lock
       at ss onto the 15 to 16 carry, where the master line in place then
       stepped back, and model_agreement failed. It was taken once the
       fine output was buffered and the fine span in place held below the
       coarse unit (C3, doc/failures.md, section 8).
     - development deck burst_history (``signoff sim sim/dcdl.toml
       burst_history``, commit fcccacb): at most 0.014 ps at the lock
       codes and 1.07 ps over their neighbours at tt, ss, ff and ss,
       −40 C; bench strobe at the lock code −1.06 ps at ss and −0.90 ps
       at ss, −40 C (10.1 and 13.3 ps with the earlier cell)
     - fixed
   * - J5
     - With 200 ps pad edges and vref 30 mV below centre, a gate falling at
       the end of the postamble let the pad's return to VTT through as an
       extra pulse, since dcc_pulse shut its gate 556 ps after dqs_gate.
     - major
     - dcc_pulse blocks new pulses two stages after dqs_gate falls (397,
       526 and 308 ps at tt, ss and ff), and a pulse that has started
       holds its own footer, so the last strobe edge is never cut.
       dcc_toggle's delayed reset still rebuilds the last pulse.
     - development deck gate_window (``signoff sim sim/dcc.toml
       gate_window``): 0 wrong edges in 216 cases at 400 MHz at tt, ss, ff
       and ss, −40 C and at 250 MHz at tt and ss, also with the gate's
       fall 75 ps outside the window (2 to 4 wrong edges a run before);
       bench strobe, both ends of the window with 200 ps edges and vref
       30 mV either side, 0 wrong edges at tt, ss, ff and ss, −40 C
       (clean-clone CI run of commit d0ffcbd)
     - fixed
   * - J6
     - Lock from reset loads the upper code of the dither pair, while the
       transistor run measured the slave at the lower code only.
     - minor
     - The transistor run measures the slave at both codes of its pair,
       prints both, and slave_delay_ps is the one further from 625 ps.
     - bench loop in the clean-clone CI run of commit 138f874: 621.0 and
       629.7 ps at tt, 619.0 and 629.1 ps at ss, 626.2 and 632.4 ps at ff
       (lower and upper code), so slave_delay_tight is met
     - fixed
   * - J7
     - The model missed the closed transistor loop by 26 to 63 %, since its
       line was a fit of lone cells corrected at code 0 only.
     - major
     - The line is fitted from the master line in place at the codes
       around both lock points of the 10 % step, and the settling run's
       stand-ins share the fit.
     - bench loop in the clean-clone CI run of commit d0ffcbd: model pair
       on the transistors' pair at tt and ss, one code low at ff;
       trajectory error 0, 4.2 and 0 %. make loop-transistor at tt, ss
       and ff, commit fcccacb: 25.8, 20.0 and 34.3 % (section 6, T1)
     - fit done; closed-loop comparison missed at tt and ff
   * - J8
     - A stop of 70 to 120 ns whose first ref8 fall met the watchdog's
       freeze discarded the second decision after the return, and relock
       took 37 to 40 cycles.
     - minor
     - Hold counts only while the freeze carries the present activity
       count, so a freeze that arrives with or after that edge neither
       discards a decision nor drops lock.
     - logic bench case stop_race (RTL): 3,392 stops in 500 ps steps at
       every phase and level at 2.5 and 4.0 ns, relock 31 cycles at most
       (39 before)
     - fixed
   * - J9
     - A reference step from 2.5 to 4.0 ns while locked walked the counter
       one LSB every two decisions, and lock returned after 608 to 625
       cycles.
     - minor
     - A step that takes the code more than 16 LSB from the centre of the
       last lock restarts the search. The limit lies above the walk of a
       10 % period step (about 10 LSB), so the settling run still walks,
       and reference jitter never reaches it.
     - logic bench case frequency_step (RTL), both directions: 224 to 241
       cycles from the step, 88 after the restart; case reference_jitter,
       0 restarts in 2 × 10,000 decisions
     - listed miss against 128 cycles from the step (frequency_step_lock)
   * - J10
     - CI needed 313 minutes of CPU, so it could not pass within 120
       minutes on two cores.
     - major
     - The loop bench finds its pair from the line in place and runs two
       transistor decks, each stopped after the third ref8 fall, the slave
       runs on each deck's own code so no deck runs twice, and the strobe
       deck runs once a corner at 400 MHz.
     - clean-clone CI run of commit 138f874: 27.2 minutes on eight cores
       and 186.7 minutes of CPU, with the strobe bench's ripple run for
       1.2 µs before its first burst (README, section 7)
     - fixed
   * - J11
     - A 50 mV supply droop moves the master line by 3.3 codes at tt, and a
       sudden shift of that size drops lock.
     - minor
     - None. The compensation stage that was built acts on the strobe
       path only, and the starved cells that would have cut the line's
       move were broken by their review (section 8).
     - line bench in the clean-clone CI run of commit 138f874: 122.1 ps
       (3.49 codes) at tt, 125.1 ps (2.73 codes) at ss, 106.2 ps (4.55
       codes) at ff for 50 mV; logic bench case supply_droop (RTL): lock
       dropped in 5 of 8 shifts of 120 to 125 ps, regained within 47
       cycles, slave moved 4 codes in one update, no restart
     - open

8. Review of the supply-compensation proposal
=============================================

The ripple term of J1 and J3 is to be cut by supply-compensated delay cells
rather than a regulated rail (doc/ripple_proposal.md): the feet of the
pull-down stacks of all five cells on a filtered bias bias_n, and the slave's
feet on bias_slave, which adds an inverted share of the vdd ripple so that
the slave slows as the rest of the path speeds up. Before anything was built
in, a reviewer who had no part in it read the specification, the plan and
the proposal and tried to break it with concrete cases, on the reworked delay
cell of J4, which the product did not keep. The cases were simulated with the development decks of
sim/review.toml (``signoff sim sim/review.toml BENCH --corner C``,
schematic), on starved copies of the leaf netlists made by
sim/ripple/make_quiet.py (sized copies with ``--replicas``). The proposal is
not built into the product. Its findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix asked for
     - Covered by
   * - Q1
     - A slave code update that switches a coarse bit stops the cell or
       throws its delay far off. At ss, −40 C, slave 14 to 16, every edge
       after the update was lost until about 245 ns, and the delay then
       fell from 1572 to 707 ps at 385 ns. The bias-level code copies are
       PMOS devices with their source near 0.93 V, nearly off when cold,
       and their gate charge comes from bias_slave, which fell 19 mV. At
       tt (31 to 32) three edges were lost and bias_slave fell 49.7 mV.
     - critical
     - Every bias foot always on, with a fixed gate charge on bias_n and
       bias_slave, and each stack enabled by a separate full-swing device
       on the code; a code-update bench at every corner and crossing.
     - codestep_sized at ss, −40 C and tt; codestep at ss
   * - Q2
     - A master code step moves the slave. At ss, master 15 to 16, bias_n
       fell 15.4 mV and bias_slave rose 12.6 mV, and the slave went from
       590.1 to 576.5 ps, still drifting 145 ns later (−23.5 ps at ss,
       −40 C). bias_n recovers over microseconds, and a counter dithering
       across a carry pulls it down on average.
     - critical
     - The Q1 fix, and any slow disturbance of bias_n passed to bias_slave
       with the same sign and size.
     - codestep_sized at ss; codestep at ss, −40 C
   * - Q3
     - With starved feet the curve fails. At ss, −40 C it is not monotonic
       (15 to 16 is −15.1 ps, −2.29 LSB), and at ss DNL reaches +4.26 LSB.
       The fine node falls only through the starved driver while the
       coarse unit is starved on one of its two edges, so the fine span
       moves from 0.87 to 1.09 of a coarse unit between the two points.
     - critical
     - Both edges starved alike, or the fine driver and NAND chains left
       unstarved, with the curve run at tt, ss, ff and both crossings.
     - carry_sized at ss and ss, −40 C
   * - Q4
     - The proposal's figures and its netlists belong to the cell before
       J4, and its script missed the reworked cell's end NAND replicas,
       which then carried the leading edge of groups 0 and 2 through a
       weak stack (c0 unit 279 ps against 191 ps at ss, −40 C).
     - major
     - Replicas sized as feet (make_quiet.py ``--replicas``) and every
       figure rerun on the reworked cell.
     - carry at ss, −40 C
   * - Q5
     - The fed-forward slave is faster than the same cell on bias_n by 6.3
       to 9.0 ps through a read at ss, −40 C, code 14, against 5 ps of
       systematic slave error, since bias_slave has a high source
       impedance and moves within an edge.
     - major
     - The same dynamic source impedance for master and slave feet, and
       the mismatch bench rerun.
     - burst at ss, −40 C
   * - Q6
     - The biases need at least 16 µs after the supply ramp, so a start
       gated by rst_n alone would release the loop on unsettled biases,
       and a counter on the bus clock would make lock from reset thousands
       of cycles.
     - major
     - A bias-ready detector inside the IP that gates the start, the
       power-up time in the datasheet, and a start-up bench through the
       SAR.
     - hand calculation on the proposal's bias deck
   * - Q7
     - The feed-forward has a high-pass of about 150 ns at ss, −40 C (gain
       0.05 at 100 kHz, 0.76 at 10 MHz), so the strobe bench, whose first
       burst comes 5 ns after the ripple starts, would judge it while it
       settles, and its static ripple term would not see it at all.
     - major
     - The ripple started in its steady state (an envelope over at least
       five time constants), with the added CPU time in the CI budget.
     - phase at ss, −40 C (AC)
   * - Q8
     - The filtered code levels leak at 125 C: quiet_high is 189 mV below
       vdd and quiet_low 188 mV above vss at ff, 1.71 V, 125 C with seven
       starved cells attached.
     - minor
     - Code levels taken from the vdd logic, or a lower filter resistance,
       with the path and curve run at that crossing.
     - phase at ff, 1.71 V, 125 C and at ss (operating point)

The feed-forward itself meets its aim. With a 20 mV peak-to-peak 10 MHz
sine at ss, −40 C, code 14, the fed-forward path moved 7.7 ps peak to peak on
rising edges and 3.9 ps on falling edges, against 16 ps (``ripple`` deck).
Its phase at 10 MHz leads by 5 to 16 degrees over the corners, with a gain
of 0.30 to 0.76. With static steps on the reworked cell the path moves −0.51
and −0.18 ps/mV at ss, −40 C and −0.12 and −0.09 ps/mV at tt (rising and
falling), so tt is not over-compensated. The review also found the reworked
plain cell at ss, −40 C stepping +22.5 ps (+1.17 LSB) at 15 to 16, outside
the ±0.8 LSB that the curve rows hold at tt, ss and ff. That cell was not
taken (J4), and the product's cell has not been run there. Not checked: the mismatch bench with
starved feet, SSTL_15, the curve at tt and ff, duty and shortest phase, a
whole strobe bench with the feed-forward, and area.


9. Review of the ripple-compensation-stage proposal
===================================================

The second proposal of the project's document on supply ripple in the strobe
path leaves the five DCDL cells alone and places a compensation stage
(comp_stage) between dcc_toggle and strobe_buffer. Its two inverters have
starved NMOS feet on bias_comp, which comp_bias makes from a diode reference,
a filter and an AC-coupled common-source amplifier that feeds the vdd ripple
forward inverted. Before it is built in, the proposal was read against the
specification and the plan, apart from its own work, and tried against
concrete cases. The cases were simulated from schematics with estimated wire
loads, on the proposal's own netlists (sim/ripple/comp_stage.spice and
sim/ripple/strobe_path_comp.spice), with the development decks of
sim/review2.toml (``signoff sim sim/review2.toml BENCH --corner C``). The
benches crossing and crossing_variant are the proposal's deck comp, run at
corners that it did not cover. The proposal was not yet built into the product when it was reviewed.
The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix asked for
     - Covered by
   * - R1
     - Mismatch takes the amplifier out of saturation and moves the starved
       feet far off their design point. In 30 fixed-seed samples at ss,
       −40 C the amplifier drain spans 0.10 to 0.98 V (σ 0.265 V, 0.32 V
       nominal) and bias_comp 0.852 to 1.007 V (σ 41.5 mV). The step of
       bias_comp for +20 mV of vdd spans −25.9 to −1.8 mV (−22.3 mV
       nominal), so eight samples keep under 60 % of the feed-forward. The
       stage with strobe_buffer moves from −0.29 to +8.87 ps/mV on rising
       edges (+1.85 nominal, −0.31 for the buffer alone), against the
       −2.28 ps/mV of the present path, so the worst sample would leave
       about +6.9 ps/mV, near 140 ps on the 20 mV ripple (estimate from
       the chain). Duty at the buffer output falls to 40.5 % (48.4 %
       nominal, 48.3 to 48.7 % for the same driver and buffer without the
       stage),
       and six samples fall below 47 %. The rising delay of the chain
       spreads from 375 to 932 ps (σ 139 ps). At tt the drain spans
       0.16 to 1.04 V, the step of bias_comp −18.5 to −4.0 mV, the chain
       −0.06 to +3.72 ps/mV and the duty 44.2 to 51.1 %, against 49.2 to
       49.4 % without the stage. The half amplifier (``amp=2.7``,
       ``leg=8``) at ss, −40 C is no better: drain 0.11 to 1.06 V, step
       −22.9 to −3.0 mV, chain −0.23 to +7.39 ps/mV, duty 40.8 to
       51.2 %. The reference diode (0.5/0.15 µm) sets both the amplifier
       current and the foot bias, and the feet (2.4 and 2.8/0.15 µm) run
       at low overdrive.
     - critical
     - Reference, amplifier and feet sized for matching (area, longer
       channels, common centroid), a drain level that holds saturation
       at 3 sigma, and the stage's gain and duty held at every corner
       with a fixed-seed mismatch run of the stage in the path, judged
       against the duty row.
     - stage_mismatch at ss, −40 C, 30 samples, and at tt
   * - R2
     - The feed-forward gain follows the absolute value of the xhigh_po
       load, which nothing else in the path carries. At ss_lowrc (ss,
       1.71 V, 125 C, low resistance) bias_comp moves −12.9 mV for 20 mV
       (−18.9 at ss) and the path with the stage moves −0.885 and
       −0.846 ps/mV (rising, falling), outside the 0.8 ps/mV ripple share.
       At ff_highrc (ff, 1.89 V, −40 C, high resistance) it moves
       +0.499 and +0.420 ps/mV, against −0.155 and −0.183 at ff, so the
       resistor corner alone swings the residue by 0.64 to 0.74 ps/mV.
       The present path is the same at both crossings as at ss and ff.
       At ss_lowrc the half amplifier (``amp=2.7``, ``leg=8``) leaves
       −0.991 and −0.951 ps/mV, and the longer coupling (``hold=120``)
       −0.753 and −0.708 ps/mV, inside the share by 0.05 ps/mV.
     - major
     - A gain set by ratios (a load that tracks the amplifier, or a
       resistor ratio), or the xhigh_po spread taken into the gain budget,
       with both crossings run.
     - crossing at ss_lowrc (code 9) and ff_highrc (code 49)
   * - R3
     - The stage does not close the cold jitter row on the proposal's own
       figure. At ss, −40 C the strobe bench's code step (10.1 ps) and the
       slave's burst history (13.3 ps) leave 11.6 ps of 35 ps for ripple,
       and the settled 10 MHz sine leaves 12.4 and 13.2 ps through the
       stage (the proposal, section 5.2). The longer coupling
       (``--at hold=120``) gives 7 and 9 ps, in 1 ps steps, at one corner
       only, with 41 mV of start-up overshoot.
     - major
     - The phase lead of about 15 degrees (the proposal, section 5.2)
       taken out at every corner and the sine rerun at all corners and
       both crossings, or the burst history of the slave cut to its
       5 ps budget, so that the ripple share is really 16 ps.
     - the proposal's comp_sine at ss, −40 C; the strobe bench's terms
       at ss, −40 C (development run of commit de88812)
   * - R4
     - The strobe bench would judge the stage before its feed-forward
       settles. It starts the ripple at time zero with the trough at
       10 ns, and its six bursts come in the first 260 ns, inside about
       two coupling time constants. With that ripple at ss, code 9, the
       rising delay of the path with the stage falls by 14.4 ps over the
       six burst extremes (1665.3 ps at the first trough to 1650.9 ps at
       the last peak), against 2.2 ps between the last trough and peak
       and 7.4 ps settled (the proposal's comp_sine). The present path
       spreads 28.2 ps. The bench's ripple term holds the rails at the
       ripple's peak and trough from the operating point, so it reads
       only the stage's DC sensitivity and never its feed-forward.
     - major
     - The ripple settled in the strobe bench (at least five coupling
       time constants before the first burst, about 600 ns, or 1.8 µs
       with ``hold=120``), with the added CPU time in the CI budget, and
       the ripple term taken from a step inside the coupling time.
     - bench_start at ss (code 9)
   * - R5
     - The compensation is linear only over the ripple. For steps of
       ±50 mV at ss, −40 C, code 12, the present path moves +128.9 and
       −102.8 ps on rising edges, and the path with the stage moves
       +52.1 and +40.1 ps (falling +33.1 and +38.5 ps). A rise of 50 mV
       therefore makes the strobe later, not earlier, by 40 ps, because
       the starved foot slows far more for the 52 mV fall of bias_comp
       than it speeds up for the 58 mV rise. A ±10 mV step leaves
       −0.12 and +0.05 ps/mV at the same point.
     - minor
     - The stage's curvature stated with the static figures, and a
       supply step of the size of the SoC's droop run in the strobe
       bench.
     - large_step at ss, −40 C (``--at step=50m``)
   * - R6
     - The stage and its bias add 381.6 µW at tt to a power row measured
       at 2.58 mW, so the row would stand at about 2.96 mW against 3 mW
       (estimate). At ss_lowrc and ff_highrc the stage and bias take 401
       and 399 µW. The half amplifier (215 µW at ss_lowrc) would restore
       margin, but it fails R1 and R2 as the full one does, and it has no
       sine or burst run.
     - major
     - The power row run on transistors with the stage before it is
       built in, and the half amplifier put through R1 to R4.
     - crossing at ss_lowrc, full and half amplifier, and ff_highrc;
       the proposal's comp at tt

The proposal survives the following cases. With the 20 mV, 10 MHz sine
settled at ff, 1.71 V, 125 C, code 31 (the proposal's comp_sine, not run there
before), the path with the stage moves 11.1 and 10.5 ps peak to peak on
rising and falling edges, against 21.9 and 20.1 ps for the present path,
with bias_comp moving 38.8 mV. A step of the die ground with the rails held
(ground at ss, −40 C, code 12) moves the present path +1.70 and +1.79 ps/mV
and the path with the stage −0.39 and −0.11 ps/mV, since comp_bias sees the
rail difference. At ss, 1.89 V, −40 C, code 12 (crossing) the present path
moves −1.24 and −1.17 ps/mV and the path with the stage +0.27 and
+0.18 ps/mV, although the amplifier drain sits lower there (0.30 V) than at
ss, −40 C, and the stage and bias take 418 µW.

The runs are given in the following table, with their CPU time on one core
each. Every figure is from schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Command
     - CPU time
   * - ``signoff sim sim/review2.toml crossing --corner ss_lowrc --at code=9``
     - 3.4 min
   * - ``signoff sim sim/review2.toml crossing --corner ss_lowrc --at code=9 --at amp=2.7 --at leg=8``
     - 3.2 min
   * - ``signoff sim sim/review2.toml crossing_variant --corner ss_lowrc --at code=9 --at hold=120``
     - 3.9 min
   * - ``signoff sim sim/review2.toml crossing --corner ff_highrc --at code=49``
     - 3.9 min
   * - ``signoff sim sim/review2.toml crossing --corner ss_cold --at vdd=1.89 --at code=12``
     - 3.3 min
   * - ``signoff sim sim/review2.toml large_step --corner ss_cold --at code=12 --at step=50m``
     - 3.1 min
   * - ``signoff sim sim/review2.toml stage_mismatch --corner ss_cold --samples 30 -j 1``
     - 3.5 min
   * - ``signoff sim sim/review2.toml stage_mismatch --corner tt --samples 30 -j 1``
     - 3.7 min
   * - ``signoff sim sim/review2.toml stage_mismatch --corner ss_cold --samples 30 -j 1 --at amp=2.7 --at leg=8``
     - 3.7 min
   * - ``signoff sim sim/review2.toml stage_mismatch --corner ss_cold``
     - 7 s
   * - ``signoff sim sim/review2.toml bench_start --corner ss --at code=9``
     - 8.6 min
   * - ``signoff sim sim/review2.toml ground --corner ss_cold --at code=12``
     - 2.9 min
   * - ``signoff sim sim/ripple.toml comp_sine --corner ff_hot --at code=31``
     - 11.0 min

The codes at ss_lowrc, ff_highrc and at ss, 1.89 V, −40 C are those of the
neighbouring corners (ss, ff and ss, −40 C), not lock codes found there.
stage_mismatch drives the stage and its bias from an inverter of the strength
of the dcc_toggle output into strobe_buffer and 100 fF, beside the same driver
and buffer without the stage, and takes every figure against the ideal 400 MHz
train. It does not hold the rest of the path. Not run: the strobe bench on the
path with the stage, duty across a code step, the half amplifier with the sine
or bursts, SSTL_15 with the sine, a slow droop, a fast 50 mV droop through the
coupling time (the deck droop at ss, −40 C, code 12, was stopped by signoff
after 30 minutes without a figure, since its 900 ns at a 5 ps step is too
long), a lone edge against a burst in the whole path (the proposal's
comp_burst drives the stage from an inverter), power-up through the first
reads, false operating points beyond the proposal's own, leakage at 125 C, and
area.

The stage was then built into the strobe path (spice/strobe_path.spice,
leaves xschem/comp_stage.sch and xschem/comp_bias.sch) with the fixes in the
next table. Its figures are from schematics with estimated wire loads, from
``signoff sim signoff/joist.toml strobe --corner C --at period=2.5e-9`` and the
review's own decks on the built leaves (commit ce0a484, delay cell of commit
5bc8b69).

.. list-table::
   :header-rows: 1
   :widths: 6 44 34 16

   * - Item
     - Fix
     - Covered by
     - Status
   * - R1
     - Reference diode (1/0.5 µm), amplifier (2/0.5 µm at twice the
       reference current) and feet (7.8/0.5 and 9/0.5 µm) share L = 0.5,
       and the amplifier drain sits 0.3 to 0.5 V below vdd.
     - stage_mismatch, 30 samples: duty 48.54 to 49.35 % at ss, −40 C
       and 49.30 to 49.82 % at tt; feed-forward step −15 to +17 % of
       nominal; drain 1.21 to 1.43 V
     - fixed
   * - R2
     - The amplifier's load current is now a ratio of the reference, but
       the reference current, and with it the gm/I of the amplifier and
       feet, still follows the xhigh_po resistance.
     - crossing: −1.07/−1.00 ps/mV at ss_lowrc and +1.46/+1.28 ps/mV at
       ff_highrc; strobe bench through sim/strobe_corners.toml: jitter_pp
       41.65 ps at ss_lowrc and 37.27 ps at ff_highrc
     - open
   * - R3
     - The delay cell without burst history (J4) takes the slave's term
       out of the cold budget, and the load legs at l = 6.2 set the gain
       at ss, 125 C, which over-compensates at −40 C.
     - strobe bench at ss, −40 C, commit f279ffc: ripple term 14.75 ps on
       the settled sine, code step 10.07 ps, burst history −0.90 ps,
       32.02 ps across the lock pair and 41.38 ps across the carry pair
       (28.18 ps with the earlier cell on the bench that met the ripple
       at the supply extremes only)
     - open
   * - R4
     - The strobe bench runs the ripple for 1.2 µs before its first
       measurement (over seven time constants of the slower coupling
       section). The first build took the ripple term from a step of the
       rails held inside the coupling time and met the bursts at the
       supply's peak and trough, which saw the stage's gain but not its
       phase. The bench now samples the path every 45 degrees over one
       settled ripple period for the ripple term and puts the bursts on
       the slowest phase it finds.
     - bench strobe, commit f279ffc: slowest phase 90, 0 and 135 degrees
       after the trough at tt, ss and ff and 180 degrees at ss, −40 C;
       ripple term 5.60, 10.44, 10.85 and 14.75 ps (0.90 ps at ss, −40 C
       from the step)
     - fixed
   * - R5
     - None. The stage is stated as linear over the ripple only.
     - large_step at ss, −40 C: +2.07 and +3.76 ps/mV for ±50 mV
     - open
   * - R6
     - Smaller reference and amplifier currents.
     - bench loop at tt: the stage and bias draw 85.5 µW, power row
       2.657 mW
     - fixed


10. Review of the drawn fine section and the compensation stage
===============================================================

The design with the drawn fine section and the compensation stage (commit
0f6c204) was read again against the specification and the plan, and each
finding was worked with a concrete case. The findings of the loop, the
model and the logic (K1 to K4, K9, K10 and K14) are not yet acted on and
stay open in ``signoff/pending``. The fine section, the coarse carries and
the compensation bias were changed, and the findings K13 and K15 to K17
came from a review of those changes before they were built. The findings
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - K1
     - The transistor loop's code trajectory is compared from the first
       ref8 rise at or after the step less T/2, so in seven of eight ref8
       phases the first compared record is the last decision launched
       before the step. At tt it gives 28.6 % as compared and 0.0 % with
       the first record corrected.
     - major
     - Start the comparison at the first record launched after the step,
       from the run's own code and decision, over sixteen decisions.
       Open (loop_transistor_trajectory).
     - make loop-transistor at tt, ss and ff, not yet rerun
   * - K2
     - The settling run's stand-ins take the model's own fitted line, so
       model_agreement cannot see an error of the line. A line gain of 2
       or 0.5 gives 57 and 71 % against the transistor loop but passes.
     - major
     - Stand-ins from the delays in place, a timing check on the start
       of the ramp, and a planted error of the model's line gain.
       Open (model_line_blind).
     - none yet
   * - K3
     - At ss the model holds 11/12 where the settling run dithers over 11
       to 13, since code 12 lies 0.6 ps beyond T, inside the fit's
       2.3 ps residual.
     - minor
     - Flag a code within the residual and take the pair from the line
       in place. Open (model_pair_residual).
     - none yet
   * - K4
     - The model names the launch and sample edges k and k+1 after ref8
       rises, where the launch flop makes them k+1 and k+2.
     - minor
     - Relabel in the model. Open (model_launch_edge).
     - none yet
   * - K5
     - Extracted with resistance, the first drawing was about 40 ps a
       cell slower and master_span_short read 2.356 ns at ss. The
       driver's source rows reached the rails through local
       interconnect alone, the input poly was contacted once and the
       stages were linked in local interconnect.
     - major
     - Source rows strapped to the metal1 rails along their length, the
       pull-up input contacted between its gates, stages linked in
       metal1, each load one device. Open: with resistance the redrawn
       section still reads 2.317 ns at ss (fine_delay_resistance).
     - ``signoff sim sim/rcx.toml line --corner ss`` (resistance and
       capacitance), recorded in README section 4
   * - K6
     - The fine span does not follow the coarse unit: 0.920 of a unit at
       ss and 0.967 at tt (extracted), about 0.88 at ss, −40 C, where
       the carry step is two fine steps.
     - major
     - A pull-down stack with a wide foot, wider gates and a higher
       first-buffer threshold, with loads sized on the drawn section.
       Open: with the code bits driven the extracted span is 0.867 to
       0.957 of a unit over the twelve crossings against 0.93 to 0.97
       (fine_ratio_band, doc/failures.md, section 13). The carry pair
       that set jitter_pp_cold now steps less, and the row is met
       (22.24 ps at ss, −40 C).
     - curve bench at tt, ss, ff and the twelve crossings (fine_ratio)
   * - K7
     - Over the fine codes the section's rise-minus-fall delay grows by
       78 ps at tt, which narrows the slave's pulses.
     - minor
     - Open: 73 ps at tt and 39 to 50 ps at the lock codes of ss and
       ss, −40 C, since the 9 µm pull-up that recharges the node sets
       the falling span (slave_pulse_width).
     - fine_edges deck of sim/fine_wires.toml, schematic with the
       estimated wiring
   * - K8
     - The area was the GDS bounding box with its well overhang, and the
       schematic's nf did not match the drawn fingers.
     - minor
     - The area is given as the abutment box with the overhang named
       beside it, and nf matches the drawing (pull-up nf = 2, one
       device a load). Fixed.
     - README section 4, LVS of ``signoff run signoff/fine_delay.toml``
   * - K9
     - ``late`` and ``discard`` reach about fifteen controller flops from
       bus_clk with no synchroniser.
     - major
     - Synchronisers clocked by ref and cleared with hold (K14). Open
       (bus_crossings).
     - none yet
   * - K10
     - Lock after a 2.5 to 4.0 ns step takes 224 to 244 cycles.
     - minor
     - Open (frequency_step_lock).
     - logic bench case frequency_step
   * - K11
     - The compensation's gain followed the resistor corner: ripple term
       19.97 and 26.65 ps and jitter_pp 43.08 and 45.03 ps at ss_lowrc
       and ff_highrc.
     - major
     - comp_bias rebuilt with its gain set by finger ratios of like
       devices and a current floor (section 11). Fixed: ripple term
       4.55 and 4.68 ps at ss_lowrc and ff_highrc.
     - ``signoff sim sim/strobe_corners.toml strobe --corner C``
   * - K12
     - Held out: the compensation and the path past their budget at the
       slow-cold point with faster pad edges. Its conditions are not
       given.
     - held out
     - Not worked.
     - none
   * - K13
     - Neither first route for a tracking fine weight holds at both
       crossings. Channel-side loads on the next node gave 0.81 at ss,
       −40 C.
     - critical
     - Twenty-four arrangements tabulated at five points
       (doc/failures.md, section 11). None held the span within 2.8 %
       on the schematic. Open with K6.
     - ratio bench of sim/dcdl.toml and sim/fine_wires.toml
   * - K14
     - A synchroniser clocked by ref8 would take relock to about 48
       cycles and lock from reset to 176.
     - critical
     - Clock the synchronisers with ref. Open with K9.
     - none yet
   * - K15
     - A rail for the path after rx alone splits the slave from the
       master by about 59 ps at ff.
     - major
     - No rail is built. The rail route was judged unable to meet the
       ripple budget within a 23 mV dropout (doc/ripple_proposal.md,
       section 10.3, estimate), and the slave stays on vdd with the
       master. Fixed by the choice of route.
     - slave_delay in the loop bench
   * - K16
     - Capacitance-only sign-off leaves the fine ratio no room for the
       span's growth with resistance.
     - major
     - The redrawn section extracted with resistance gives a fine ratio
       below 1 at tt, ss, ff and ff, 1.71 V, 125 C, at most 0.018 above
       the capacitance-only figure (loads at W 0.68), and with the sizes
       of doc/failures.md, section 13, 0.955 and 0.969 at tt and ff,
       1.89 V, 125 C. The band is not narrowed, since the
       capacitance-only span already misses it (K6). Open with K5.
     - ``signoff sim sim/rcx.toml ratio --corner C``
   * - K17
     - The 7 to 8 carry is 0.91 of a one-bit step at ff, 1.71 V, 125 C,
       so the curve steps back about 7 ps there.
     - major
     - Delayed-branch drivers of groups 0 to 2 widened and the group
       ends trimmed, so every coarse step is 0.991 to 1.040 of the mean
       unit at the five points. Fixed: the curve is monotonic at both
       crossings (9.52 ps at ss, −40 C and 3.08 ps at ff, 1.71 V,
       125 C), and curve_dnl_high reads +0.849 LSB at ss, −40 C
       (curve_crossing_dnl).
     - ratio bench of sim/dcdl.toml at five points; ``signoff sim
       signoff/joist.toml curve`` at both crossings, commit 40973ad


11. Review of the like-device compensation bias
===============================================

The proposal of doc/ripple_proposal.md, section 10, replaces the bias of
the compensation stage by one whose ripple gain is the width ratio k of two
nfet_01v8 at one current density times a capacitor share c, with its
current from an nfet_01v8 whose gate is on vdd. Before it was built, it
was read against the specification and the plan, apart from its own work,
and worked at the mixed resistor corners, at ss, −40 C and under large
supply steps, on the proposal's development netlists (sim/like.toml,
schematic). The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - F1
     - A fast +50 mV step at ss, −40 C starves the stage and the strobe
       is lost. bias_comp averaged 0.578 V over 7 to 14 ns against
       0.862 V, and dqs_out had no edge from 9.85 to 40 ns. MREF carried
       8.1 of the 26.6 µA mirror current, and MSUB's gate followed vdd
       for about 0.24 µs.
     - critical
     - MSUB draws on its own leg and what it leaves is mirrored back, and
       MREF keeps a leg of its own, so bias_comp falls by at most
       39.8 mV. Fixed: no edge lost at ±20, ±30 and ±50 mV.
     - ``signoff sim sim/like.toml large_step --corner ss_cold --at
       code=10 --at step=S``
   * - F2
     - Steps of 20 to 30 mV were over-compensated with a V-shaped
       response: +27.6 ps for +20 mV and +121.5 ps for +30 mV.
     - major
     - The same floor: −2.1 ps for +30 mV against −67.2 ps without the
       stage. Open in part: +19.8 and +18.7 ps remain at ±20 mV
       (ripple_large_step).
     - the same deck
   * - F3
     - MREF, MSUB and the feet differed in width, so k moved 2.285 to
       2.131 between ss, −40 C and ff, 1.71 V, 125 C.
     - minor
     - Every nfet_01v8 at L = 0.5 µm is a 1 µm unit finger. Fixed.
     - netlist read; bias_gain at seven corners, gain −2.02 to −2.09
   * - F4
     - The text gave a mirror of eight where the circuit gave 6.0 and
       c as 3 % where it is 0.97, and the deck's plain path held the
       stage.
     - minor
     - Text corrected and the plain path restored. Fixed.
     - deck comp
