# ------------------------------------------------------------------
# loop.py : closed-loop deck and its trajectory
# ------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, model

BUS_PERIOD_NS = 20.0
BUS_FIRST_EDGE_NS = 7.0
ADDRESS_OVERRIDE_CODE = 3
ADDRESS_CONTROL = 4


# ------------------------------------------------------------------
# schedule
# ------------------------------------------------------------------

@dataclass
class Schedule:
    preset_code: int
    period_ns: float = 2.5
    stepped_ns: float = 2.75
    reset_ns: float = 10.0
    release_ns: float = 187.0
    step_decisions: int = 24
    settle_decisions: int = 16
    window_decisions: int = 6
    strobe: bool = True
    writes: list = field(default_factory=list)

    def __post_init__(self):
        if not 0 <= self.preset_code <= 255:
            raise ValueError(f"preset code {self.preset_code} is outside 0 to 255")

        # override code, override on, override off, each on a rising bus edge
        # after the bus domain has left reset
        self.writes = [(BUS_FIRST_EDGE_NS + 3 * BUS_PERIOD_NS, ADDRESS_OVERRIDE_CODE, self.preset_code),
                       (BUS_FIRST_EDGE_NS + 4 * BUS_PERIOD_NS, ADDRESS_CONTROL, 1),
                       (self.release_ns, ADDRESS_CONTROL, 0)]

    @property
    def decision_ns(self):
        return 8 * self.period_ns

    @property
    def step_ns(self):
        # The step falls on a reference rising edge, so no period is cut.
        cycles = int(np.ceil((self.release_ns + self.step_decisions * self.decision_ns) / self.period_ns))
        return cycles * self.period_ns

    @property
    def window_ns(self):
        return (self.step_ns - self.window_decisions * self.decision_ns, self.step_ns - self.period_ns)

    @property
    def strobe_ns(self):
        # The strobe runs only through the lock window, to keep the run short.
        return self.window_ns[0] - 4 * self.period_ns

    @property
    def stop_ns(self):
        return self.step_ns + self.settle_decisions * 8 * self.stepped_ns


# ------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------

def pwl_levels(name, node, changes, edge_ns=0.05):
    """A PWL source that holds 0 or vdd and changes level at the given times."""
    points, level = ["0 0"], 0
    for time_ns, value in changes:
        if value == level:
            continue
        before = "{vdd}" if level else "0"
        after = "{vdd}" if value else "0"
        points.append(f"{time_ns:.4f}n {before} {time_ns + edge_ns:.4f}n {after}")
        level = value
    return f"{name} {node} 0 pwl({' '.join(points)})"


def bus_sources(writes, period_ns=BUS_PERIOD_NS, setup_ns=10.0, hold_ns=5.0):
    """Sources for bus_we, bus_addr[2:0] and bus_wdata[7:0], each write held across one rising bus edge."""
    signals = {"we": [], **{f"a{bit}": [] for bit in range(3)}, **{f"w{bit}": [] for bit in range(8)}}
    for edge_ns, address, data in writes:
        start, end = edge_ns - setup_ns, edge_ns + hold_ns
        signals["we"] += [(start, 1), (end, 0)]
        for bit in range(3):
            signals[f"a{bit}"] += [(start, (address >> bit) & 1), (end, 0)]
        for bit in range(8):
            signals[f"w{bit}"] += [(start, (data >> bit) & 1), (end, 0)]
    return [pwl_levels(f"vbus_{name}", f"bus_{name}_a", changes) for name, changes in signals.items()]


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

LOGIC = """
* ---------------------------------------------------------------- logic
* din[16:0] = wdata[7:0] addr[2:0] we ack decision rst_n bus_clk ref8, from bit 16 down
alogic [bus_w7_d bus_w6_d bus_w5_d bus_w4_d bus_w3_d bus_w2_d bus_w1_d bus_w0_d
+       bus_a2_d bus_a1_d bus_a0_d
+       bus_we_d ack_d decision_d rst_d busclk_d ref8_d]
+      [r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d
+       lost_d rhigh_d rlow_d lock_d req_d
+       s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+       c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] joist_logic
.model joist_logic d_cosim simulation="{cosim}" delay=10p
"""

STANDINS = """
* ---------------------------------------------------------------- line and divider stand-ins
* XSPICE gates, so every edge keeps its exact time through time-step
* rejections, which a timed Verilated model cannot undo. The bridges drive
* line_out and ref8 with the edges of the block runs, and no load is hung on
* line_out, since the bridge's edge would not see it.
.subckt master_line in b0 b1 b2 b3 b4 b5 b6 b7 out vdd vss
aline_in   [in b0 b1 b2 b3 b4 b5 b6 b7] [launch c0 c1 c2 c3 c4 c5 c6 c7] standin_in
aintrinsic launch x0 line_intrinsic
x0 x0 c0 x1 code_stage weight={w0:.3f}p
x1 x1 c1 x2 code_stage weight={w1:.3f}p
x2 x2 c2 x3 code_stage weight={w2:.3f}p
x3 x3 c3 x4 code_stage weight={w3:.3f}p
x4 x4 c4 x5 code_stage weight={w4:.3f}p
x5 x5 c5 x6 code_stage weight={w5:.3f}p
x6 x6 c6 x7 code_stage weight={w6:.3f}p
x7 x7 c7 x8 code_stage weight={w7:.3f}p
aline_out  [x8] [out] line_edge
xfirst_input in b7 vdd vss cell_load
.model line_intrinsic d_buffer rise_delay={intrinsic:.3f}p fall_delay={intrinsic:.3f}p
.ends master_line

* one code bit: its weight, or the bypass
.subckt code_stage in bit out weight=1p
aweight in delayed weight_delay
anot    bit bit_n  standin_not
aon     [delayed bit] on standin_and
aoff    [in bit_n] off standin_and
aout    [on off] out standin_or
.model weight_delay d_buffer rise_delay={{weight}} fall_delay={{weight}}
.ends code_stage

* ripple count of eight reference edges
.subckt tspc_div8 ref ref8 vdd vss
adivider_in [ref] [ref_d] standin_in
acount0 count0_n ref_d    NULL NULL count0 count0_n standin_flop
acount1 count1_n count0_n NULL NULL count1 count1_n standin_flop
acount2 count2_n count1_n NULL NULL count2 count2_n standin_flop
adelay  count2 high ref8_delay
adivider_out [high] [ref8] ref8_edge
.model ref8_delay d_buffer rise_delay={ref8:.3f}p fall_delay={ref8:.3f}p
.ends tspc_div8

* XSPICE holds every gate delay to at least 1 ps, so each is given as 1 ps
* and taken off the fitted delays.
.model standin_in   adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model standin_not  d_inverter rise_delay=1p fall_delay=1p
.model standin_and  d_and rise_delay=1p fall_delay=1p
.model standin_or   d_or rise_delay=1p fall_delay=1p
.model standin_flop d_dff clk_delay=1p rise_delay=1p fall_delay=1p
.model line_edge    dac_bridge out_low=0 out_high={{vdd}} t_rise={line_rise_ps:.1f}p t_fall={line_fall_ps:.1f}p
.model ref8_edge    dac_bridge out_low=0 out_high={{vdd}} t_rise={ref8_edge_ps:.1f}p t_fall={ref8_edge_ps:.1f}p
"""

IDLE_STROBE = """
* ---------------------------------------------------------------- strobe idle
vdqs_src dqs_src 0 0.4
rdqs_src dqs_src dqs_in 50
vvref    vref    0 0.9
vgate    dqs_gate 0 0
"""

# gate delays inside the stand-ins: the input bridge, then two gates a code
# bit, or three flip-flops of two delays each
LINE_GATES_PS = 1.0 + 8 * 2.0
DIVIDER_GATES_PS = 1.0 + 3 * 2.0


def standin_delays(figures):
    """Delays of the line and divider stand-ins from the block runs and the
    model's fit of the line in place, the stand-ins' own gate delays and
    half of each output edge taken off."""
    for name in ("line_rise_ps", "line_fall_ps", "ref8_edge_ps"):
        if not 0 < figures[name] < 1000:
            raise ValueError(f"{name} = {figures[name]:.4g} is not an edge")
    fine_gain, coarse_gain = figures.get("line_fine_gain", 1.0), figures.get("line_coarse_gain", 1.0)
    weights = [fine_gain * figures[f"fine{bit}_ps"] for bit in range(4)] + \
              [coarse_gain * figures[f"coarse{bit}_ps"] for bit in range(4)]
    delays = {f"w{bit}": 4.0 * weight for bit, weight in enumerate(weights)}
    delays["intrinsic"] = (4.0 * figures["intrinsic_ps"] + figures["line_end_ps"]
                           - LINE_GATES_PS - figures["line_rise_ps"] / 2)
    delays["ref8"] = figures["ref8_delay_ps"] - DIVIDER_GATES_PS - figures["ref8_edge_ps"] / 2
    for name, value in delays.items():
        if not 0 < value < 20000:
            raise ValueError(f"stand-in delay {name} = {value:.4g} ps leaves no room for its gates or is no delay")
    return delays | {name: figures[name] for name in ("line_rise_ps", "line_fall_ps", "ref8_edge_ps")}


BRIDGES = """
* ---------------------------------------------------------------- bridges
* idle SoC: acknowledges an update one controller cycle after the request
aack req_d ref8_d NULL NULL ack_d ack_n ack_register
ainputs [bus_w7_a bus_w6_a bus_w5_a bus_w4_a bus_w3_a bus_w2_a bus_w1_a bus_w0_a
+        bus_a2_a bus_a1_a bus_a0_a bus_we_a rst_a busclk_a]
+       [bus_w7_d bus_w6_d bus_w5_d bus_w4_d bus_w3_d bus_w2_d bus_w1_d bus_w0_d
+        bus_a2_d bus_a1_d bus_a0_d bus_we_d rst_d busclk_d] to_digital

aoutputs [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d lock_d req_d]
+        [code7 code6 code5 code4 code3 code2 code1 code0
+         slave7 slave6 slave5 slave4 slave3 slave2 slave1 slave0 lock phyupd_req] to_analog

.model to_digital   adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=5p fall_delay=5p
.model to_analog    dac_bridge out_low=0 out_high={{vdd}} t_rise=40p t_fall=40p
.model ack_register d_dff      clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
"""

# observation only: code values for the record, not in any signal path
PROBES = """
* ---------------------------------------------------------------- probes
bcode  code_value  0 v = (128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4)
+                        + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
bslave slave_value 0 v = (128*v(slave7) + 64*v(slave6) + 32*v(slave5) + 16*v(slave4)
+                         + 8*v(slave3) + 4*v(slave2) + 2*v(slave1) + v(slave0)) / {vdd}
"""

REFERENCE = """
* ---------------------------------------------------------------- reference
* Two ideal clocks, switched at a common rising edge, drive the on-chip
* reference through a CMOS buffer on its own supply.
vref_a    ref_a    0 pulse(0 {{vdd}} 0       30p 30p {{{t0}/2-30p}} {{{t0}}})
vref_b    ref_b    0 pulse(0 {{vdd}} {tstep} 30p 30p {{{t1}/2-30p}} {{{t1}}})
bref_mux  ref_src  0 v = time < {tstep} ? v(ref_a) : v(ref_b)
rref_src  ref_src  ref_drive 50
xref_buf1 ref_drive ref_mid vdd_bench 0 bench_inverter
xref_buf2 ref_mid   ref     vdd_bench 0 bench_inverter
vdd_bench vdd_bench 0 {{vdd}}

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"""

STROBE = """
* ---------------------------------------------------------------- strobe
* SSTL_18 strobe through 50 ohm and the pad, at the reference period,
* gated in for the lock window before the period step. The pulses stop
* at the step, since the receiver toggling behind a closed gate only costs
* CPU.
vdqs_src dqs_src 0 pulse(0.4 1.4 {start} 500p 500p {{{t0}/2-500p}} {{{t0}}} {count})
rdqs_src dqs_src dqs_in 50
cdqs_pad dqs_in 0 1p
vvref    vref    0 0.9
"""

SUPPLY = """
* ---------------------------------------------------------------- supply
vdd vdd 0 {vdd}
"""


def deck(schedule, cosim, blocks="transistor", record="loop.csv", standins=None):
    s = schedule
    lines = ["joist closed loop", SUPPLY]
    lines.append(REFERENCE.format(t0=f"{s.period_ns}n", t1=f"{s.stepped_ns}n", tstep=f"{s.step_ns}n"))

    # reset and bus
    lines.append(pwl_levels("vrst", "rst_a", [(s.reset_ns, 1)]))
    lines.append(f"vbusclk busclk_a 0 pulse(0 {{vdd}} {BUS_FIRST_EDGE_NS}n 50p 50p {BUS_PERIOD_NS / 2 - 0.05}n {BUS_PERIOD_NS}n)")
    lines += bus_sources(s.writes)

    if blocks in ("transistor", "standins"):
        lines.append(LOGIC.format(cosim=cosim))
    lines.append(BRIDGES.format())
    lines.append(PROBES)

    if blocks == "standins":
        if standins is None:
            raise ValueError("the stand-ins need the delays of the block runs")
        lines += [IDLE_STROBE, ANALOG, STANDINS.format(**standins)]
    elif blocks == "transistor":
        gate_changes = [(s.strobe_ns, 1), (s.step_ns, 0)] if s.strobe else []
        count = int(np.ceil((s.step_ns - s.strobe_ns) / s.period_ns))
        lines.append(STROBE.format(start=f"{s.strobe_ns}n", t0=f"{s.period_ns}n", count=count))
        lines.append(pwl_levels("vgate", "dqs_gate", gate_changes))
        lines.append(ANALOG)
    elif blocks == "behavioural":
        lines.append(BEHAVIOURAL.format(model=str(cosim)))
    else:
        raise ValueError(f"unknown block set {blocks}")

    lines.append(analysis(s, record, blocks))
    lines.append(".end")
    return "\n".join(lines) + "\n"


ANALOG = """
* ---------------------------------------------------------------- analog blocks
xjoist ref dqs_in vref dqs_gate dqs_out ref8 decision
+      code0 code1 code2 code3 code4 code5 code6 code7
+      slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 vdd 0 joist_analog
cdqs_load dqs_out 0 100f

adecision [ref8 decision] [ref8_d decision_d] to_digital
"""

BEHAVIOURAL = """
* ---------------------------------------------------------------- behavioural line and detector
* The development model holds joist_logic with the behavioural divider,
* detector and line, since one process takes one Verilated model.
* din = {{line_external, use_external, ref, wdata[7:0], addr[2:0], we, ack, rst_n, bus_clk}}
adev   [low_d low_d ref_d bus_w7_d bus_w6_d bus_w5_d bus_w4_d bus_w3_d bus_w2_d bus_w1_d bus_w0_d
+       bus_a2_d bus_a1_d bus_a0_d bus_we_d ack_d rst_d busclk_d]
+      [line_d launch_d ref8_d decision_d
+       r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d
+       lost_d rhigh_d rlow_d lock_d req_d
+       s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+       c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] dev_loop
aref   [ref low_a] [ref_d low_d] to_digital
vlow   low_a 0 0
aobs   [ref8_d decision_d] [ref8 decision] to_analog
.model dev_loop d_cosim simulation="{model}" delay=1p
"""


SLAVE_EDGES = 8


def slave_edge_numbers(schedule):
    """Strobe pulse numbers that fall in the window; each strobe edge makes one pulse."""
    s = schedule
    first = int(np.ceil(2 * (s.window_ns[0] - s.strobe_ns) / s.period_ns)) + 1
    return range(first, first + SLAVE_EDGES)


def analysis(schedule, record, blocks):
    s = schedule
    first, last = s.window_ns
    step_ps = 100 if blocks == "behavioural" else 50
    text = f"""
* ---------------------------------------------------------------- analysis
.option method=trap
.save v(ref8) v(code_value) v(slave_value) v(lock)

.meas tran lock_time   when v(lock)={{vdd/2}} rise=1 td={s.release_ns}n
.meas tran lock_window min v(lock) from={first}n to={last}n
"""
    if blocks == "transistor":
        text += f"""
.save i(vdd) v(xjoist.xstrobe.slave_in) v(xjoist.xstrobe.slave_out)
.meas tran supply_avg  avg i(vdd) from={first}n to={last}n
.meas tran power_mw    param='-supply_avg*vdd*1e3'
"""
        for number in slave_edge_numbers(s):
            text += (f".meas tran slave_delay_{number} trig v(xjoist.xstrobe.slave_in) val={{vdd/2}} rise={number}"
                     f" targ v(xjoist.xstrobe.slave_out) val={{vdd/2}} rise={number}\n")
    text += f"""
.control
tran {step_ps}p {s.stop_ns:.3f}n 0 {step_ps}p
linearize v(ref8) v(code_value) v(slave_value) v(lock)
wrdata {record} v(ref8) v(code_value) v(slave_value) v(lock)
quit
.endc
"""
    return text


# ------------------------------------------------------------------
# transistor run started in lock
# ------------------------------------------------------------------

CYCLES_STOP_NS = 65.0
CYCLES_READ_FALL = 3
CYCLES_STROBE_NS = 5.0
CYCLES_SLAVE_EDGES = range(9, 17)

CYCLES = """
* ---------------------------------------------------------------- codes held in lock
{codes}

{strobe}

* ---------------------------------------------------------------- analog blocks
xjoist ref dqs_in vref dqs_gate dqs_out ref8 decision
+      code0 code1 code2 code3 code4 code5 code6 code7
+      slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7 vdd 0 joist_analog
cdqs_load dqs_out 0 100f

* ---------------------------------------------------------------- analysis
.option method=trap
.csparam supply={{vdd}}
.save v(ref8) v(decision) v(vdd) i(vdd) v(xjoist.xstrobe.slave_in) v(xjoist.xstrobe.slave_out)
.save v(xjoist.launch) v(xjoist.line_out)
{saves}

* The decision is read on the third ref8 falling edge, as the controller
* reads it, since the divider's first cycles after power-up are irregular
* (the first high phase lasts 18 ns at ff). The run stops just after that
* edge, found by breakpoints on ref8 high and low in turn.
.control
let edge_low = supply*0.2
let edge_high = supply*0.8
stop when v(ref8) > $&edge_high
tran {step}p {stop}n 0 {step}p
{falls}
let half = mean(v(vdd))/2
meas tran ref8_fall2 when v(ref8)=$&half fall=2
meas tran ref8_fall3 when v(ref8)=$&half fall=3
meas tran decision_read find v(decision) at=$&ref8_fall3
meas tran line_delay trig v(xjoist.launch) val=$&half rise=1 td=$&ref8_fall2 targ v(xjoist.line_out) val=$&half rise=1 td=$&ref8_fall2
meas tran supply_avg avg i(vdd) from=$&ref8_fall2 to=$&ref8_fall3
meas tran supply_level avg v(vdd) from=$&ref8_fall2 to=$&ref8_fall3
let ref8_period_ns = (ref8_fall3 - ref8_fall2)*1e9
let power_mw = -supply_avg*supply_level*1e3
print ref8_period_ns power_mw
{meters}
{slave}
quit
.endc
"""

STROBE_RUNNING = """* ---------------------------------------------------------------- strobe
vdqs_src dqs_src 0 pulse(0.4 1.4 {start}n 500p 500p {{{period}n/2-500p}} {{{period}n}})
rdqs_src dqs_src dqs_in 50
cdqs_pad dqs_in 0 1p
vvref    vref    0 0.9
vgate    dqs_gate 0 pwl(0 0 2n 0 2.05n {{vdd}})"""

# leaf blocks whose supply current is read on its own
POWER_BLOCKS = ("rx", "dcc_pulse", "slave", "dcc_toggle", "compensation", "strobe_buffer", "master_line", "detector", "divider")


def power_block(path, chain):
    """The block of the power table that a leaf instance belongs to. The
    slave's drive and load count with the slave, the replica's load with
    the detector."""
    leaf = chain[-1]
    if "master_line" in chain:
        return "master_line"
    if leaf == "tspc_div8":
        return "divider"
    if leaf in ("rx", "dcc_pulse", "dcc_toggle", "strobe_buffer", "detector"):
        return leaf
    if leaf in ("comp_stage", "comp_bias"):
        return "compensation"
    if "replica" in path.split(".")[0]:
        return "detector"
    if leaf in ("coarse_delay", "fine_delay", "cell_load"):
        return "slave"
    raise ValueError(f"leaf {leaf} at {path} belongs to no block of the power table")


def meter_name(number):
    return f"meter{number}_mw"


def code_sources(prefix, code):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(8))


# The step is held to 10 ps, since at 50 ps the slave delay came out about
# 13 ps long at tt.
CYCLES_STEP_PS = 10


def cycles_deck(master_code, slave_code, period_ns=2.5, strobe=True, meters=(), step_ps=CYCLES_STEP_PS):
    """The transistor deck alone, codes held as the controller holds them in lock,
    for one decision after the divider has settled. meters are the instance
    paths of metered leaves inside xjoist, read as meterN_mw in their order."""
    for code in (master_code, slave_code):
        if not 0 <= code <= 255:
            raise ValueError(f"code {code} is outside 0 to 255")
    slave = "\n".join(f"meas tran slave_delay_{n} trig v(xjoist.xstrobe.slave_in) val=$&half rise={n}"
                       f" targ v(xjoist.xstrobe.slave_out) val=$&half rise={n}" for n in CYCLES_SLAVE_EDGES) if strobe else ""
    codes = code_sources("code", master_code) + "\n" + code_sources("slave", slave_code)
    source = STROBE_RUNNING.format(start=CYCLES_STROBE_NS, period=period_ns) if strobe else IDLE_STROBE.strip()
    saves = "\n".join(f".save i(v.xjoist.{path}.vsupply)" for path in meters)
    reads = "\n".join(f"meas tran meter{number} avg i(v.xjoist.{path}.vsupply) from=$&ref8_fall2 to=$&ref8_fall3\n"
                       f"let {meter_name(number)} = meter{number}*supply_level*1e3\n"
                       f"print {meter_name(number)}" for number, path in enumerate(meters))
    turns = ["$&edge_low", "$&edge_high"] * (CYCLES_READ_FALL - 1) + ["$&edge_low"]
    falls = "\n".join(f"delete all\nstop when v(ref8) {'<' if level.endswith('low') else '>'} {level}\nresume"
                      for level in turns)
    return "\n".join([
        "joist transistors started in lock",
        SUPPLY,
        REFERENCE.format(t0=f"{period_ns}n", t1=f"{period_ns}n", tstep=f"{10 * CYCLES_STOP_NS}n"),
        CYCLES.format(codes=codes, strobe=source, saves=saves, meters=reads, stop=CYCLES_STOP_NS, slave=slave,
                      step=step_ps, falls=falls),
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------
# master line in place at the codes around lock
# ------------------------------------------------------------------

LINE_CODES = """joist master line in place at the codes around lock
vdd       vdd       0 {{vdd}}
vdd_bench vdd_bench 0 {{vdd}}
vref_src  ref_src   0 pulse(0 {{vdd}} 0 30p 30p 1.22n 2.5n)
rref_src  ref_src   ref_drive 50
xref_buf1 ref_drive ref_mid vdd_bench 0 bench_inverter
xref_buf2 ref_mid   ref     vdd_bench 0 bench_inverter

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* ---------------------------------------------------------------- strobe idle, slave code 0
vdqs  dqs_src 0 0.4
rdqs  dqs_src dqs_in 50
vvref vref    0 0.9
vgate dqs_gate 0 0

{codes}

xjoist ref dqs_in vref dqs_gate dqs_out ref8 decision
+      code0 code1 code2 code3 code4 code5 code6 code7 0 0 0 0 0 0 0 0 vdd 0 joist_analog
cdqs_load dqs_out 0 100f

* ---------------------------------------------------------------- analysis
* Each run takes the first launch after 10 ns, as the line_end deck does,
* and stops once line_out is past 0.8 of the supply. The breakpoints go
* in turn (launch low, launch high, line high), so a launch already high at
* 10 ns is not taken.
.option method=trap
.csparam supply={{vdd}}
.save v(vdd) v(xjoist.launch) v(xjoist.line_out)

.control
let half = supply/2
let low  = supply*0.2
let high = supply*0.8
{runs}
quit
.endc
.end
"""

LINE_RUN = """
* code {code}
{alters}
delete all
stop when time > 10n when v(xjoist.launch) < $&low
tran 10p {stop}n 0 10p
delete all
stop when v(xjoist.launch) > $&half
resume
delete all
stop when v(xjoist.line_out) > $&high
resume
meas tran launch_{code} when v(xjoist.launch)=$&half rise=1 td=10n
meas tran line_{code} when v(xjoist.line_out)=$&half rise=1 td=$&launch_{code}
let line_code{code}_ps = (line_{code}-launch_{code})*1e12
print line_code{code}_ps
destroy all"""

LINE_STOP_NS = 40.0


def line_name(code):
    return f"line_code{code}_ps"


def line_codes_deck(codes):
    """The master line in place at each code, one run a code, each stopped
    once its edge is through."""
    if not codes:
        raise ValueError("no code to run")
    for code in codes:
        if not 0 <= code <= 255:
            raise ValueError(f"code {code} is outside 0 to 255")
    sources = "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(8))
    runs = []
    for code in codes:
        alters = "\n".join(f"alter vcode{bit} dc = {'$&supply' if (code >> bit) & 1 else 0}" for bit in range(8))
        runs.append(LINE_RUN.format(code=code, alters=alters, stop=LINE_STOP_NS))
    return LINE_CODES.format(codes=sources, runs="\n".join(runs))


# ------------------------------------------------------------------
# record
# ------------------------------------------------------------------

def read_record(path, vdd):
    """Codes, slave codes and lock at every ref8 rising edge, from the wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"loop record {path} is missing")
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise ValueError(f"loop record {path} is garbled: {error}") from None
    if table.ndim != 2 or table.shape[1] != 8 or len(table) < 10:
        raise ValueError(f"loop record {path} has shape {table.shape}, expected rows of 8 columns")

    time = table[:, 0]
    ref8, code, slave, lock = table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    edges = measure.crossings(time, ref8, vdd / 2, "rise")

    # sample just before each edge: the code changes on the falling edge
    index = np.searchsorted(time, edges) - 1
    index = index[index >= 0]
    return {
        "time_ns": time[index] * 1e9,
        "code": np.rint(code[index]).astype(int),
        "slave": np.rint(slave[index]).astype(int),
        "lock": lock[index] > vdd / 2,
    }


# ------------------------------------------------------------------
# model against a run
# ------------------------------------------------------------------

@dataclass
class Comparison:
    error_pct: float
    modelled: list
    run: list


def compare(record, schedule, line, offset_ps):
    """The model's code trajectory after the period step against a run's record."""
    s = schedule
    preset = s.preset_code

    # Both trajectories are aligned on the first counter step after the
    # release, so the model steps the period after as many decisions as the run.
    released = np.flatnonzero((record["time_ns"] > s.release_ns) & (record["code"] != preset))
    stepped = np.flatnonzero(record["time_ns"] >= s.step_ns - 0.5 * s.period_ns)
    if released.size == 0 or stepped.size == 0 or released[0] >= stepped[0]:
        raise model.ModelError("the run did not leave its preset code before the period step")
    held = model.period_step(line, offset_ps, 1e3 * s.period_ns, 1e3 * s.stepped_ns)
    first_model_step = next((index for index, code in enumerate(held.codes) if code != preset), None)
    if first_model_step is None:
        raise model.ModelError("the model never left the preset code")
    predicted = model.period_step(line, offset_ps, 1e3 * s.period_ns, 1e3 * s.stepped_ns,
                                  step_after=first_model_step + int(stepped[0] - released[0]))

    run = [int(code) for code in record["code"][stepped[0]:]]
    modelled = predicted.codes[predicted.step_index:]
    count = min(len(run), len(modelled), s.settle_decisions) // 4 * 4
    if count < 8:
        raise model.ModelError(f"only {count} decisions after the period step")
    error_pct = measure.trajectory_error_pct(modelled[:count], run[:count])
    return Comparison(error_pct, list(modelled[:count]), run[:count])
