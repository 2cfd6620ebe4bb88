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
corners that it did not cover. The proposal is not built into the product.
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
