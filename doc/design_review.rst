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
     - curve bench figure max_step_ps at every corner. Open: 37.5 ps at tt,
       45.4 ps at ss and 36.5 ps at ff (CI run of commit 8e75c96), about five
       fine LSB at the largest carry, since the fine span is about 0.8 of a
       coarse unit. The fine node's pull-up is wider than the coarse unit's
       since the strobe fix (C2), so only its timed pull-down is a copy
   * - R4
     - A latch set and reset by the two edges of one signal passes any skew,
       and a 50 % source tests nothing.
     - major
     - Pulse merging before the slave cell, rebuilt by dcc_toggle.
     - strobe bench with 45 % and 55 % input duty (planned)
   * - R5
     - Under 20 mV of ripple at 10 MHz the master dithers across three codes.
     - major
     - The slave follows the master code averaged over eight decisions, with
       3/4 LSB hysteresis, and changes only between bursts.
     - model figure code_swing_lsb, strobe bench across a carry (planned)
   * - R6
     - The jitter budget used too low a supply sensitivity and too long a
       path.
     - major
     - Everything in the strobe path but the slave is held to 300 ps at ss.
     - strobe.jitter_pp_ps at ss (planned)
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
     - logic bench with per-bit skew (planned)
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
       no lost or extra edge at tt, ss and ff; sign-off strobe bench (planned)
   * - S2
     - A relock during reads loaded the slave without phyupd_ack, so the
       coarse muxes could switch with a pulse in the cell.
     - major
     - The slave is loaded without a handshake only at the first lock after
       reset. Every later write, relock and override included, waits for
       phyupd_ack.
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
       400 MHz, schematic); sign-off strobe bench (planned)

3. Changes made while building
==============================

Two changes to the plan came from transistor runs. Each is given below with
the case that forced it and the run that covers it.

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
