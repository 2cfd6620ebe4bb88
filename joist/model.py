# ------------------------------------------------------------------
# model.py : phase-domain model of the joist loop
# ------------------------------------------------------------------

import copy
import dataclasses
import math

import numpy as np

from joist.controller import Controller, Watchdog

CELLS          = 4
BUS_PERIOD_PS  = 20000.0       # 50 MHz bus_clk
RELOCK_GAPS_PS = [40000.0 + 5000.0 * step for step in range(17)]    # 40 to 120 ns
HELD           = 8             # decisions in lock that count as settled
LOCK_LIMIT     = 64            # decisions a lock from reset may take
CAP_CYCLES     = 8 * LOCK_LIMIT


class ModelError(RuntimeError):
    pass


class NoLock(ModelError):
    """The design does not lock, as against a model that cannot run."""


# ------------------------------------------------------------------
# delay line
# ------------------------------------------------------------------

@dataclasses.dataclass
class Line:
    intrinsic_ps: float
    coarse_ps: list      # code[7:4], unit weights 1, 2, 4, 8
    fine_ps: list        # code[3:0]
    end_ps: float = 0.0        # line in place less four lone cells
    fine_gain: float = 1.0     # fine weights in place over the lone cell's
    coarse_gain: float = 1.0   # coarse weights in place over the lone cell's

    @classmethod
    def from_figures(cls, figures):
        try:
            return cls(figures["intrinsic_ps"],
                       [figures[f"coarse{bit}_ps"] for bit in range(4)],
                       [figures[f"fine{bit}_ps"] for bit in range(4)],
                       figures.get("line_end_ps", 0.0),
                       figures.get("line_fine_gain", 1.0), figures.get("line_coarse_gain", 1.0))
        except KeyError as missing:
            raise ModelError(f"cell weight {missing} was not measured") from None

    def parts_ps(self, code):
        """Fine and coarse delay that a lone cell's code bits add."""
        if not 0 <= code <= 255:
            raise ModelError(f"code {code} outside 0 to 255")
        fine = sum(weight for bit, weight in enumerate(self.fine_ps) if code >> bit & 1)
        coarse = sum(weight for bit, weight in enumerate(self.coarse_ps) if code >> (bit + 4) & 1)
        return fine, coarse

    def cell_ps(self, code):
        return self.intrinsic_ps + sum(self.parts_ps(code))

    def line_ps(self, code):
        fine, coarse = self.parts_ps(code)
        return CELLS * (self.intrinsic_ps + self.fine_gain * fine + self.coarse_gain * coarse) + self.end_ps

    def nearest_code(self, target_ps):
        return min(range(256), key=lambda code: abs(self.line_ps(code) - target_ps))


def fit_in_place(line, delays):
    """The line with its end and its fine and coarse gains fitted by least
    squares to delays of the line in place (ps by code), and the largest
    residual. A group whose bits are the same at every code given keeps the
    lone cell's weights, its share going into the end."""
    codes = sorted(delays)
    if len(codes) < 2:
        raise ModelError(f"the line in place at codes {codes} cannot give both end and gain")
    if any(not math.isfinite(delays[code]) or delays[code] <= 0 for code in codes):
        raise ModelError(f"line delays in place {delays} are not all delays")

    parts = [[CELLS * part for part in line.parts_ps(code)] for code in codes]
    rests = np.array([delays[code] - CELLS * line.intrinsic_ps for code in codes])
    varied = [group for group in range(2) if np.ptp([part[group] for part in parts]) > 1e-6]
    if not varied:
        raise ModelError(f"the line in place at codes {codes} cannot give both end and gain")
    fixed = np.array([sum(part[group] for group in range(2) if group not in varied) for part in parts])
    columns = np.column_stack([np.ones(len(codes)), *([part[group] for part in parts] for group in varied)])
    if len(codes) < columns.shape[1]:
        raise ModelError(f"the line in place at codes {codes} cannot give the end and both gains")
    solution = np.linalg.lstsq(columns, rests - fixed, rcond=None)[0]

    gains = [1.0, 1.0]
    for group, gain in zip(varied, solution[1:]):
        gains[group] = float(gain)
    fitted = dataclasses.replace(line, end_ps=float(solution[0]), fine_gain=gains[0], coarse_gain=gains[1])
    residual = max((fitted.line_ps(code) - delays[code] for code in codes), key=abs)
    return fitted, residual


def pair_low(line, offset_ps, period_ps):
    """Highest code whose line is short of the period, the lower code of the
    dither pair, held within 0 to 255."""
    return max((code for code in range(256) if line.line_ps(code) + offset_ps < period_ps), default=0)


@dataclasses.dataclass
class Ripple:
    sensitivity: float     # relative delay change per relative supply change
    peak_to_peak_v: float
    frequency_hz: float
    vdd: float
    phase: float = 0.0

    def scale(self, time_ps):
        volts = 0.5 * self.peak_to_peak_v * math.sin(2 * math.pi * self.frequency_hz * time_ps * 1e-12 + self.phase)
        return 1.0 - self.sensitivity * volts / self.vdd


@dataclasses.dataclass
class Record:
    time_ps: float
    decision: int
    code: int
    lock: bool
    slave: int
    mode: str


# ------------------------------------------------------------------
# loop, one ref edge at a time
# ------------------------------------------------------------------

class Loop:
    """ref8 rises on ref edge 0 of each eight; the detector launches there and
    samples on edge 1, and the controller acts on edge 4 (ref8 falling)."""

    def __init__(self, line, offset_ps, period_ps, release_ps=0.0, bus_phase_ps=0.0,
                 ripple=None, controller=None):
        self.line = line
        self.offset_ps = offset_ps
        self.period_ps = period_ps
        self.release_ps = release_ps
        self.ripple = ripple
        self.controller = controller or Controller()
        self.watchdog = Watchdog()

        self.time_ps = 0.0
        self.index = 0
        self.gap_ps = 0.0
        self.bus_ps = bus_phase_ps
        self.launch_ps = 0.0
        self.delay_ps = 0.0
        self.decision = 0
        self.records = []

    def step(self):
        while self.bus_ps < self.time_ps:
            self.bus_edge()

        phase = self.index % 8
        if phase == 0:
            self.launch_ps = self.time_ps
            scale = self.ripple.scale(self.time_ps) if self.ripple else 1.0
            self.delay_ps = self.line.line_ps(self.controller.code) * scale
        elif phase == 1:
            self.decision = int(self.delay_ps + self.offset_ps < self.time_ps - self.launch_ps)
        elif phase == 4:
            self.controller_edge()

        self.index += 1
        self.time_ps += self.period_ps + self.gap_ps
        self.gap_ps = 0.0

    def bus_edge(self):
        carried = self.watchdog.edge(self.controller.activity)
        if carried is not None:
            self.controller.freeze(carried)
        self.bus_ps += BUS_PERIOD_PS

    def controller_edge(self):
        ctrl = self.controller
        if self.release_ps is not None:
            ctrl.rst_n = self.time_ps > self.release_ps
        ctrl.edge(self.decision)
        self.records.append(Record(self.time_ps, self.decision, ctrl.code, ctrl.lock, ctrl.slave, ctrl.mode))

    # ------------------------------------------------------------------
    # run control, limited by decisions
    # ------------------------------------------------------------------

    def run(self, decisions):
        target = len(self.records) + decisions
        while len(self.records) < target:
            self.step()

    def run_until(self, done, limit):
        for _ in range(limit):
            if done():
                return
            self.run(1)
        if not done():
            raise NoLock(f"no result within {limit} decisions")

    def held(self, count):
        tail = self.records[-count:]
        return len(tail) == count and all(record.lock for record in tail)

    def stop_reference(self, gap_ps):
        """Stops ref after the current edge and returns the time it comes back."""
        self.gap_ps = gap_ps
        self.step()
        return self.time_ps


def check_reach(line, offset_ps, period_ps):
    if line.line_ps(0) + offset_ps >= period_ps:
        raise NoLock(f"line at code 0 ({line.line_ps(0):.0f} ps) is not shorter than T = {period_ps:.0f} ps")
    if line.line_ps(255) + offset_ps < period_ps:
        raise NoLock(f"line at code 255 ({line.line_ps(255):.0f} ps) does not reach T = {period_ps:.0f} ps")


def locked_loop(line, offset_ps, period_ps, release_ps, limit=LOCK_LIMIT, **options):
    loop = Loop(line, offset_ps, period_ps, release_ps=release_ps, **options)
    loop.run_until(lambda: loop.controller.lock, limit)
    return loop


# ------------------------------------------------------------------
# lock from reset, worst over rst_n release phases
# ------------------------------------------------------------------

RELEASES = [(phase + 0.5) / 64 for phase in range(64)]


def lock_cycles(line, offset_ps, period_ps, releases=RELEASES):
    check_reach(line, offset_ps, period_ps)
    worst = 0.0

    # Release phases are fractions of one ref8 cycle. The first eight ref
    # cycles run before any release, so the divider is in a running state.
    for fraction in releases:
        release_ps = 8 * period_ps * (1 + fraction)
        loop = locked_loop(line, offset_ps, period_ps, release_ps)
        locked_ps = loop.records[-1].time_ps
        loop.run(HELD)
        if not loop.held(HELD + 1):
            raise NoLock(f"lock at {period_ps:.0f} ps dropped again after release at {fraction:.3f} of ref8")
        worst = max(worst, (locked_ps - release_ps) / period_ps)

    return math.ceil(worst - 1e-9)


# ------------------------------------------------------------------
# relock after the reference stops, counted from its return
# ------------------------------------------------------------------

def relock_cycles(line, offset_ps, period_ps=2500.0, gaps_ps=RELOCK_GAPS_PS, bus_phases=4, after=48):
    check_reach(line, offset_ps, period_ps)
    worst = 0.0

    for bus_phase in range(bus_phases):
        base = locked_loop(line, offset_ps, period_ps, 8 * period_ps + 1.0,
                           bus_phase_ps=BUS_PERIOD_PS * (bus_phase + 0.3) / bus_phases)
        base.run(2 * HELD)

        for stop in range(8):
            for gap_ps in gaps_ps:
                trial = copy.deepcopy(base)
                for _ in range(stop):
                    trial.step()
                start = len(trial.records)
                returned_ps = trial.stop_reference(gap_ps)
                trial.run(after)

                records = trial.records[start:]
                if not records[-1].lock:
                    raise NoLock(f"no relock after a {gap_ps / 1000:.0f} ns gap within {after} decisions")
                rises = [now.time_ps for before, now in zip(records, records[1:]) if now.lock and not before.lock]
                if rises:
                    worst = max(worst, (rises[-1] - returned_ps) / period_ps)

    return math.ceil(worst - 1e-9)


# ------------------------------------------------------------------
# slave code under supply ripple
# ------------------------------------------------------------------

def code_swing_lsb(line, offset_ps, vdd, period_ps=2500.0, sensitivity=2.0,
                   ripple_pp_v=0.020, ripple_hz=10e6, phases=8, decisions=160):
    check_reach(line, offset_ps, period_ps)
    worst = 0

    for phase in range(phases):
        ripple = Ripple(sensitivity, ripple_pp_v, ripple_hz, vdd, 2 * math.pi * phase / phases)
        loop = locked_loop(line, offset_ps, period_ps, 8 * period_ps + 1.0, ripple=ripple)
        start = len(loop.records) - 1
        loop.run(decisions)
        slaves = [record.slave for record in loop.records[start:]]
        worst = max(worst, max(slaves) - min(slaves))

    return worst


# ------------------------------------------------------------------
# code trajectory across a period step
# ------------------------------------------------------------------

@dataclasses.dataclass
class Trajectory:
    codes: list
    step_index: int       # first decision made at the new period


def settled(loop, since):
    tail = loop.records[since:][-HELD:]
    return (len(tail) == HELD and all(record.lock for record in tail)
            and max(record.code for record in tail) - min(record.code for record in tail) <= 1)


def period_step(line, offset_ps, period_ps=2500.0, stepped_ps=2750.0, start_offset=4, limit=256, step_after=None):
    """Period step once lock has held, or after exactly step_after decisions
    where the run to be compared stepped on a fixed schedule."""
    check_reach(line, offset_ps, period_ps)
    check_reach(line, offset_ps, stepped_ps)

    controller = Controller()
    controller.start_counting(min(255, line.nearest_code(period_ps) + start_offset))
    loop = Loop(line, offset_ps, period_ps, release_ps=None, controller=controller)
    if step_after is None:
        loop.run_until(lambda: loop.held(HELD), limit)
    elif 0 < step_after <= limit:
        loop.run(step_after)
    else:
        raise ModelError(f"a step after {step_after} decisions is outside 1 to {limit}")

    # Decisions already launched at the old period keep it, as in the deck.
    step_index = len(loop.records)
    loop.period_ps = stepped_ps
    loop.run_until(lambda: settled(loop, step_index), limit)

    return Trajectory([record.code for record in loop.records], step_index)


# ------------------------------------------------------------------
# random jitter estimate from device noise
# ------------------------------------------------------------------

def rj_rms_ps(noise_v_rms, slew_v_per_s):
    """Estimate: each stage's noise voltage at its switching instant over its slew."""
    if len(noise_v_rms) == 0 or len(noise_v_rms) != len(slew_v_per_s):
        raise ValueError("need one noise voltage and one slew for each stage")
    if any(not math.isfinite(value) or value < 0 for value in noise_v_rms):
        raise ValueError("noise voltages must be finite and not negative")
    if any(not math.isfinite(slew) or slew == 0 for slew in slew_v_per_s):
        raise ValueError("slews must be finite and non-zero")
    return 1e12 * math.sqrt(sum((volts / slew) ** 2 for volts, slew in zip(noise_v_rms, slew_v_per_s)))
